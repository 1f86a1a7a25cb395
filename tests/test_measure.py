import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def write_log(folder, text):
    (folder / "run.log").write_text(text)
    return folder


def write_sweeps(folder, curves):
    x = np.linspace(-0.01, 0.01, 11)
    for name, y in curves.items():
        with (folder / f"sweep_{name}.dat").open("w") as handle:
            handle.write(" v-sweep vout\n")
            for a, b in zip(x, y(x)):
                handle.write(f" {a:.9e} {b:.9e}\n")


def test_best_line_of_a_parabola():
    x = np.linspace(-1, 1, 11)
    assert measure.best_line_error(x, x**2) == pytest.approx(0.6)
    assert measure.best_line_error(x, -(x**2)) == pytest.approx(0.6)
    assert measure.best_line_error(x, 2 * x**2 + 3 * x) == pytest.approx(1.2)


def test_best_line_of_a_line_is_zero():
    x = np.linspace(-0.01, 0.01, 11)
    assert measure.best_line_error(x, 30 * x - 0.2) == pytest.approx(0, abs=1e-12)


def test_best_line_needs_points():
    with pytest.raises(measure.MeasureError):
        measure.best_line_error([0, 1], [0, 1])
    with pytest.raises(measure.MeasureError):
        measure.best_line_error([1, 1, 1], [0, 1, 2])


def test_quadrant_error_picks_the_worst_in_any_order():
    outputs = {"pp": 0.60, "pn": -0.582, "np": -0.606, "nn": 0.594}
    assert measure.quadrant_error_pct(outputs, 0.60) == pytest.approx(3.0)
    swapped = {"pp": 0.60, "pn": -0.606, "np": -0.582, "nn": 0.594}
    assert measure.quadrant_error_pct(swapped, 0.60) == pytest.approx(3.0)


def test_quadrant_error_catches_a_wrong_sign():
    outputs = {"pp": 0.60, "pn": 0.60, "np": -0.60, "nn": 0.60}
    assert measure.quadrant_error_pct(outputs, 0.60) == pytest.approx(200.0)


def test_quadrant_error_needs_a_positive_full_scale():
    with pytest.raises(measure.MeasureError):
        measure.quadrant_error_pct({"pp": -0.6, "pn": 0.6, "np": 0.6, "nn": -0.6}, -0.6)


def test_feedback_resistance_from_the_operating_point():
    values = {"op_vout": 0.6, "op_vsum": 0.0006, "op_isum": 51e-9}
    assert measure.feedback_resistance(values) == pytest.approx(0.5994 / 51e-9)


def test_feedback_resistance_refuses_nonsense():
    with pytest.raises(measure.MeasureError):
        measure.feedback_resistance({"op_vout": 300.0, "op_vsum": 0.0, "op_isum": 51e-9})
    with pytest.raises(measure.MeasureError):
        measure.feedback_resistance({"op_vout": 0.6, "op_vsum": 0.0, "op_isum": 1e-12})


def test_function_figures():
    rf = 11.7e6
    values = {"op_vout": 51e-9 * rf, "op_vsum": 0.0, "op_isum": 51e-9, "supply_current_a": 27.5e-6}
    for name, current in {"pp": 51e-9, "pn": -50e-9, "np": -51.5e-9, "nn": 50.5e-9}.items():
        values[f"isum_{name}"] = current
        values[f"vsum_{name}"] = 0.0
    figures = measure.function(values)
    assert figures["full_scale_v"] == pytest.approx(51e-9 * rf)
    assert figures["quadrant_error_pct"] == pytest.approx(1 / 51 * 100)
    assert figures["supply_current_ua"] == pytest.approx(27.5)


def test_offset_adds_the_summing_node_voltage():
    rf = 10e6
    values = {"op_vout": 0.5, "op_vsum": 0.0, "op_isum": 50e-9,
              "isum_zero": 0.2e-9, "vsum_zero": 0.001, "isum_full": 50.2e-9, "vsum_full": 0.001}
    figures = measure.offset(values)
    assert figures["offset_pct"] == pytest.approx((0.2e-9 * rf + 0.001) / 0.5 * 100)
    assert figures["ota_static_pct"] == pytest.approx(0.2)
    values["vsum_zero"] = values["vsum_full"] = -0.001
    assert measure.offset(values)["offset_pct"] == pytest.approx((0.2e-9 * rf - 0.001) / 0.5 * 100)


def test_testmode_mean_of_four_phases():
    values = {"op_vout": 0.61, "op_zero_vout": 0.01, "op_vsum": 0.0, "op_isum": 61e-9,
              "isum_zero": 0.1e-9, "vsum_zero": 0.0,
              "frozen0_vout": 0.010, "frozen1_vout": -0.004, "frozen2_vout": 0.006, "frozen3_vout": -0.004}
    assert measure.testmode(values)["testmode_error_pct"] == pytest.approx((0.002 - 0.001) / 0.6 * 100)


def test_noise_in_percent_of_full_scale():
    values = {"op_vout": 0.6, "op_zero_vout": 0.0, "noise_v": 0.6e-3}
    assert measure.noise(values)["noise_pct"] == pytest.approx(0.1)
    values["noise_v"] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.noise(values)


@pytest.mark.parametrize("limit, passes", [(0.019, True), (-0.019, True), (0.021, False), (-0.021, False)])
def test_common_mode_check(limit, passes):
    values = {"cmdev_out": limit, "cmdev_sum": 0.0}
    if passes:
        measure.check_common_modes(values)
    else:
        with pytest.raises(measure.MeasureError):
            measure.check_common_modes(values)


def test_read_values_skips_garbled_lines():
    values = measure.read_values("a = 1.5e-3\nb = 1.2.3\nc = nan\nd = 2 from= 3\n")
    assert values == {"a": 1.5e-3}


def test_linearity_from_sweep_files(tmp_path):
    write_sweeps(tmp_path, {
        "x_yplus": lambda x: 30 * x,
        "x_yminus": lambda x: -30 * x + 1e3 * x**2,
        "y_xplus": lambda x: 30 * x,
        "y_xminus": lambda x: -30 * x,
    })
    write_log(tmp_path, "op_vout = 0.3\nop_zero_vout = 0.0\ncmdev_a = 0.001\n")
    figures = measure.linearity(measure.read_values((tmp_path / "run.log").read_text()), tmp_path)
    assert figures["nonlinearity_pct"] == pytest.approx(1e3 * 0.6e-4 / 0.3 * 100)


def test_linearity_needs_four_sweeps(tmp_path):
    write_sweeps(tmp_path, {"x_yplus": lambda x: 30 * x})
    with pytest.raises(measure.MeasureError):
        measure.linearity({"op_vout": 0.3, "op_zero_vout": 0.0}, tmp_path)


def test_garbled_sweep_fails(tmp_path):
    (tmp_path / "sweep_x_yplus.dat").write_text(" v-sweep vout\n 0.0 abc\n")
    with pytest.raises(measure.MeasureError):
        measure.read_sweep(tmp_path / "sweep_x_yplus.dat")


def test_main_fails_without_a_log(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.main(["noise", str(tmp_path)])


def test_main_fails_without_a_common_mode_check(tmp_path):
    write_log(tmp_path, "op_vout = 0.6\nop_zero_vout = 0.0\nnoise_v = 1e-4\n")
    with pytest.raises(measure.MeasureError):
        measure.main(["noise", str(tmp_path)])


def test_main_fails_on_a_missing_value(tmp_path):
    write_log(tmp_path, "op_vout = 0.6\ncmdev_out = 0.001\nnoise_v = 1e-4\n")
    with pytest.raises(measure.MeasureError):
        measure.main(["noise", str(tmp_path)])


def test_main_prints_figures(tmp_path, capsys):
    write_log(tmp_path, "op_vout = 0.6\nop_zero_vout = 0.0\ncmdev_out = 0.001\nnoise_v = 6e-4\n")
    measure.main(["noise", str(tmp_path)])
    assert "noise_pct = 0.1\n" in capsys.readouterr().out


def test_main_refuses_an_unknown_bench(tmp_path):
    write_log(tmp_path, "cmdev_out = 0.001\n")
    with pytest.raises(measure.MeasureError):
        measure.main(["nokit", str(tmp_path)])


def test_recorded_run_log():
    log = CASES / "noise_run.log"
    values = measure.read_values(log.read_text())
    assert measure.noise(values)["noise_pct"] > 0
