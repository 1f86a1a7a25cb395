import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import datasheet  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"

# three samples a corner; the ripple's largest sample comes first, last and in the middle
SAMPLES = {
    "offset.offset_pct": {corner: (0.1, 0.2, 0.3) for corner in datasheet.CORNERS},
    "offset.offset_silicon_pct": {corner: (0.1, 0.2, 0.3) for corner in datasheet.CORNERS},
    "offset.ota_remainder_pct": {corner: (-0.1, -0.3, -0.2) for corner in datasheet.CORNERS},
    "offset.chopper_current_pct": {corner: (0.0, 0.2, 0.1) for corner in datasheet.CORNERS},
    "offset.cm_out_mv": {corner: (-2.0, -1.0, -3.0) for corner in datasheet.CORNERS},
    "offset.ripple_zero_mv": {"tt": (9.0, 4.0, 3.0), "slow_cold": (3.0, 4.0, 9.0), "fast_hot": (4.0, 9.0, 3.0)},
    "offset.ripple_zero_pct": {"tt": (3.0, 1.0, 0.5), "slow_cold": (0.5, 1.0, 3.0), "fast_hot": (1.0, 3.0, 0.5)},
    "testmode.testmode_error_pct": {corner: (-0.1, -0.2, -0.3) for corner in datasheet.CORNERS},
    "testmode.raw_offset_pct": {corner: (0.4, 2.0, 1.2) for corner in datasheet.CORNERS},
}


def write_run(folder, figures, log="run.log"):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / log, "a") as handle:
        handle.write("".join(f"{name} = {value}\n" for name, value in figures.items()))


@pytest.fixture
def spec(tmp_path):
    """A run tree with every nominal figure at 1.0 and the mismatch samples of SAMPLES."""
    corners = {figure: datasheet.corners_of(entry) for entry in datasheet.CHARACTERISTICS
               for figure in datasheet.figures_of(entry)}
    assert set(SAMPLES) <= set(corners)
    for figure in set(corners) - set(SAMPLES):
        bench, name = figure.split(".")
        log = "command.log" if bench == "model" else "run.log"
        for corner in corners[figure]:
            write_run(tmp_path / bench / corner, {name: 1.0}, log)
    for figure, corners in SAMPLES.items():
        bench, name = figure.split(".")
        log = "command.log" if bench == "testmode" else "post.log"
        for corner, values in corners.items():
            for sample, value in enumerate(values, 1):
                write_run(tmp_path / bench / f"{corner}_sample_{sample}", {name: value}, log)
    for bench in {entry[1] for entry in datasheet.LOGIC}:
        write_run(tmp_path / bench / "tt", {entry[2]: 0 for entry in datasheet.LOGIC if entry[1] == bench})
    return tmp_path


def row(lines, label, unit):
    matches = [line for line in lines if line.startswith(f"| {label} | {unit} |")]
    assert len(matches) == 1, f"{label} in {unit} appears {len(matches)} times"
    return matches[0]


def test_table_gives_three_sigma_about_the_mean_and_the_worst_sample(spec):
    lines = datasheet.characteristics(spec)
    offset = row(lines, "offset plus feedthrough, 3 sigma", "% of FS")
    assert "| 0.50 | 0.50 | 0.50 |" in offset and "| offset, 3 samples |" in offset
    testmode = row(lines, "test mode, four frozen phases less equalized, worst sample", "% of FS")
    assert "| -0.30 | -0.30 | -0.30 |" in testmode


def test_offset_terms_keep_their_sign(spec):
    lines = datasheet.characteristics(spec)
    assert "| -0.50 | -0.50 | -0.50 |" in row(lines, "chopped OTA remainder, 3 sigma", "% of FS")
    assert "| 0.40 | 0.40 | 0.40 |" in row(lines, "gate chopper current times R_f, 3 sigma", "% of FS")
    assert "| 1.00 | 1.00 | 1.00 | model | model |" in row(lines, "offset predicted by the model, 3 sigma", "% of FS")


def test_raw_sigma_and_equalization_ratio(spec):
    lines = datasheet.characteristics(spec)
    raw = row(lines, "raw offset, frozen phase 0 at zero input, sigma", "% of FS")
    assert "| 0.80 | 0.80 | 0.80 |" in raw and "| testmode, 3 samples |" in raw
    ratio = row(lines, "equalization ratio, raw sigma over equalized sigma", "ratio")
    assert "| 8.0 | 8.0 | 8.0 |" in ratio and "| testmode over offset, 3 and 3 samples |" in ratio


def test_ripple_largest_and_median_in_any_order(spec):
    lines = datasheet.characteristics(spec)
    largest = "output ripple at zero input, peak to peak, largest sample"
    median = "output ripple at zero input, peak to peak, median sample"
    assert "| 9.00 | 9.00 | 9.00 |" in row(lines, largest, "mV")
    assert "| 3.00 | 3.00 | 3.00 |" in row(lines, largest, "% of FS")
    assert "| 4.00 | 4.00 | 4.00 |" in row(lines, median, "mV")
    assert "| 1.00 | 1.00 | 1.00 |" in row(lines, median, "% of FS")
    assert "| 1.00 | 1.00 | 1.00 | extracted core | function |" in row(
        lines, "output ripple at +10/+10 mV, peak to peak", "mV")


@pytest.mark.parametrize("values, answer", [((0.2, -0.5, 0.4), -0.5), ((0.4, -0.5, 0.2), -0.5),
                                            ((-0.2, 0.5, -0.4), 0.5), ((-0.4, 0.5, -0.2), 0.5)])
def test_worst_keeps_the_sign_in_either_order(values, answer):
    assert datasheet.statistic("worst", [np.array(values)], ("offset.ripple_zero_mv",), "tt") == answer


def test_ratio_divides_raw_by_equalized():
    raw, equalized = np.array([1.0, 3.0, 2.0]), np.array([0.2, 0.1, 0.3])
    figures = ("testmode.raw_offset_pct", "offset.offset_pct")
    assert datasheet.statistic("sigma ratio", [raw, equalized], figures, "tt") == pytest.approx(10)
    assert datasheet.statistic("sigma ratio", [equalized, raw], figures[::-1], "tt") == pytest.approx(0.1)


def test_ratio_without_spread_fails():
    with pytest.raises(measure.MeasureError):
        datasheet.statistic("sigma ratio", [np.array([1.0, 2.0, 3.0]), np.full(3, 0.2)],
                            ("testmode.raw_offset_pct", "offset.offset_pct"), "tt")


def test_one_corner_figures_say_where_ci_has_no_run(spec):
    lines = datasheet.characteristics(spec)
    current = row(lines, "supply current in power-down, clock running", "nA")
    assert "| not in CI | not in CI | 1.0 | extracted core | powerdown |" in current
    wakeup = row(lines, "wake-up to 1% of FS at +10/+10 mV, silicon's R_f", "us")
    assert "| not in CI | 1 | not in CI |" in wakeup


@pytest.mark.parametrize("bench, corner", [("powerdown", "fast_hot"), ("wakeup", "slow_cold")])
def test_a_one_corner_figure_without_its_run_fails(spec, bench, corner):
    for path in sorted((spec / bench / corner).iterdir()):
        path.unlink()
    (spec / bench / corner).rmdir()
    write_run(spec / bench / "tt", {"supply_current_na": 1.0, "wakeup_us": 1.0})
    with pytest.raises(measure.MeasureError, match=f"no run of {bench} at {corner}"):
        datasheet.characteristics(spec)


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


@pytest.mark.parametrize("folder, log, text", [
    ("offset/slow_cold_sample_2", "post.log", "ripple_zero_mv = \n"),
    ("offset/fast_hot_sample_3", "post.log", "chopper_current_pct = 0.1.2\n"),
    ("testmode/tt_sample_1", "command.log", "raw_offset_pct = nan\n"),
    ("function/fast_hot", "run.log", "ripple_full_pct = \n"),
    ("model/slow_cold", "command.log", "offset_3sigma = 0.2\n"),
])
def test_a_missing_or_garbled_new_figure_fails(spec, folder, log, text):
    (spec / folder / log).write_text(text)
    with pytest.raises(measure.MeasureError):
        datasheet.characteristics(spec)


def test_a_nominal_run_where_samples_belong_fails(spec):
    for sample in sorted((spec / "testmode").glob("slow_cold_sample_*")):
        for path in sample.iterdir():
            path.unlink()
        sample.rmdir()
    write_run(spec / "testmode" / "slow_cold", {"raw_offset_pct": 1.0, "testmode_error_pct": 0.1}, "command.log")
    with pytest.raises(measure.MeasureError, match="mismatch samples"):
        datasheet.characteristics(spec)


def test_recorded_samples_at_tt(tmp_path):
    """Post-script logs of three offset samples and command logs of three test-mode samples of one run at tt."""
    for bench, log in (("offset", "post.log"), ("testmode", "command.log")):
        for sample in (1, 2, 3):
            folder = tmp_path / bench / f"tt_sample_{sample}"
            folder.mkdir(parents=True)
            (folder / log).write_text((CASES / f"{bench}_tt_sample_{sample}.txt").read_text())

    def figure(kind, *figures):
        columns = [datasheet.read_figure(tmp_path, name, "tt") for name in figures]
        return datasheet.statistic(kind, columns, figures, "tt")

    assert figure("3sigma", "offset.offset_pct") == pytest.approx(2.8246, abs=1e-4)
    assert figure("3sigma", "offset.chopper_current_pct") == pytest.approx(2.6911, abs=1e-4)
    assert figure("worst", "offset.ripple_zero_mv") == pytest.approx(15.9307)
    assert figure("median", "offset.ripple_zero_mv") == pytest.approx(13.4346)
    assert figure("sigma", "testmode.raw_offset_pct") == pytest.approx(28.942, abs=1e-3)
    assert figure("sigma ratio", "testmode.raw_offset_pct", "offset.offset_pct") == pytest.approx(34.716, abs=1e-3)


def test_output_common_mode_keeps_the_side_farther_from_vcm(spec):
    lines = datasheet.characteristics(spec)
    assert "| -5.0 | -5.0 | -5.0 |" in row(lines, "output common mode from vcm, 3 sigma", "mV")
