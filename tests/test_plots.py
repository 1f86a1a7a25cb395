import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import plots  # noqa: E402


@pytest.mark.parametrize("name, text, celsius", [
    ("run.sp", "* run at slow_cold, 1.71 V, -40 C\n.option seed=1\n.temp -40\n.param vdd=1.71\n", -40.0),
    ("header.spice", "* fast_hot\n.temp 85\n.param vdd=1.89\n", 85.0),
])
def test_run_temperature_from_the_header(tmp_path, name, text, celsius):
    (tmp_path / name).write_text(text)
    assert plots.run_temperature(tmp_path) == celsius


def test_run_temperature_needs_its_temp_line(tmp_path):
    with pytest.raises(measure.MeasureError, match="neither"):
        plots.run_temperature(tmp_path)
    (tmp_path / "header.spice").write_text("* tt\n* .temp 27\n")
    with pytest.raises(measure.MeasureError, match="no .temp line"):
        plots.run_temperature(tmp_path)
