import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import datasheet  # noqa: E402
import measure  # noqa: E402


def write_run(folder, figures):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


@pytest.fixture
def spec(tmp_path):
    """A run tree with every figure of the datasheet at 1.0, and offsets of 0.1, 0.2 and 0.3 in three samples."""
    for bench in {entry[2] for entry in datasheet.CHARACTERISTICS} - {"offset", "testmode"}:
        figures = {entry[3]: 1.0 for entry in datasheet.CHARACTERISTICS if entry[2] == bench}
        for corner in datasheet.CORNERS:
            write_run(tmp_path / bench / corner, figures)
    for corner in datasheet.CORNERS:
        for sample, offset in enumerate((0.1, 0.2, 0.3), 1):
            write_run(tmp_path / "offset" / f"{corner}_sample_{sample}",
                      {"offset_pct": offset, "offset_silicon_pct": offset})
            write_run(tmp_path / "testmode" / f"{corner}_sample_{sample}", {"testmode_error_pct": -offset})
    for bench in {entry[1] for entry in datasheet.LOGIC}:
        figures = {entry[2]: 0 for entry in datasheet.LOGIC if entry[1] == bench}
        write_run(tmp_path / bench / "tt", figures)
    return tmp_path


def test_table_gives_three_sigma_about_the_mean_and_the_worst_sample(spec):
    lines = datasheet.characteristics(spec)
    offset = next(line for line in lines if line.startswith("| offset plus feedthrough"))
    assert "| 0.50 | 0.50 | 0.50 |" in offset and "3 samples" in offset
    testmode = next(line for line in lines if line.startswith("| test mode"))
    assert "| -0.30 | -0.30 | -0.30 |" in testmode


def test_a_missing_run_fails(spec):
    for path in sorted((spec / "noise" / "fast_hot").iterdir()):
        path.unlink()
    (spec / "noise" / "fast_hot").rmdir()
    with pytest.raises(measure.MeasureError):
        datasheet.characteristics(spec)


def test_a_missing_figure_fails(spec):
    (spec / "stability" / "tt" / "run.log").write_text("phase_margin_deg = 80\n")
    with pytest.raises(measure.MeasureError):
        datasheet.characteristics(spec)
