import math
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


def test_feedback_resistance_from_the_copy():
    assert measure.feedback_resistance({"rf_ohms": 12.7e6}) == pytest.approx(12.7e6)


def test_feedback_resistance_refuses_nonsense():
    for value in (-12.7e6, 300.0, 5e14):
        with pytest.raises(measure.MeasureError):
            measure.feedback_resistance({"rf_ohms": value})
    with pytest.raises(measure.MeasureError):
        measure.feedback_resistance({})


def period_text(gain, tau=60e-6, offset=2e-4, count=19):
    """Periods of an output relaxing towards +/-0.6 V, with the summing node at -(vout + tau dvout/dt)/gain."""
    lines = []
    for k in range(1, count + 1):
        target = 0.6 if (k // 5) % 3 == 0 else -0.6
        first, last = 0.6 * np.cos(k), target + (0.6 * np.cos(k) - target) * np.exp(-0.125)
        vout = (first + last) / 2
        vsum = -(vout + tau * (last - first) / 10e-6) / gain + offset
        lines.append(f"period {k} {vout:.9g} {vsum:.9g} {first:.9g} {last:.9g}\n")
    return "".join(lines)


def function_values(rf):
    values = {"rf_ohms": rf, "supply_current_a": 27.5e-6, "ota_frozen_gain": 540.0,
              "p2_kick_out_v": 0.055, "p2_kick_sum_v": 0.032, "ripple_full": 0.0045}
    for name, current in {"pp": 51e-9, "pn": -50e-9, "np": -51.5e-9, "nn": 50.5e-9}.items():
        values[f"isum_{name}"] = current
        values[f"igate_{name}"] = 0.0
        values[f"vsum_{name}"] = 0.0
    return values


def test_function_figures():
    rf = 11.7e6
    figures = measure.function(function_values(rf), period_text(128.0))
    assert figures["full_scale_v"] == pytest.approx(51e-9 * rf)
    assert figures["quadrant_error_pct"] == pytest.approx(1 / 51 * 100)
    assert figures["supply_current_ua"] == pytest.approx(27.5)
    assert figures["ota_effective_gain"] == pytest.approx(128.0, rel=1e-4)
    assert figures["ota_gain_ratio"] == pytest.approx(128 / 540, rel=1e-4)
    assert figures["p2_kick_out_mv"] == pytest.approx(55.0)
    assert figures["p2_kick_sum_mv"] == pytest.approx(32.0)
    assert figures["p2_kick_out_pct"] == pytest.approx(0.055 / (51e-9 * rf) * 100)
    assert figures["p2_kick_sum_pct"] == pytest.approx(0.032 / (51e-9 * rf) * 100)
    assert figures["ripple_full_mv"] == pytest.approx(4.5)
    assert figures["ripple_full_pct"] == pytest.approx(0.0045 / (51e-9 * rf) * 100)


def test_function_counts_the_chopper_current():
    rf = 11.7e6
    values = function_values(rf)
    values |= {"igate_pp": -1e-9, "igate_pn": 1e-9, "igate_np": 0.0, "igate_nn": 0.5e-9}
    figures = measure.function(values, period_text(128.0))
    assert figures["full_scale_v"] == pytest.approx(50e-9 * rf)
    assert figures["quadrant_error_pct"] == pytest.approx(3 / 100 * 100)
    del values["igate_np"]
    with pytest.raises(measure.MeasureError, match="igate_np"):
        measure.function(values, period_text(128.0))


def test_function_needs_its_ripple():
    values = function_values(11.7e6)
    values["ripple_full"] = -0.001
    with pytest.raises(measure.MeasureError):
        measure.function(values, period_text(128.0))
    del values["ripple_full"]
    with pytest.raises(measure.MeasureError):
        measure.function(values, period_text(128.0))


def test_effective_gain_separates_the_settling_current():
    rows = measure.read_periods(period_text(500.0, tau=110e-6))
    assert measure.effective_gain(rows) == pytest.approx(500.0, rel=1e-4)
    plain = -rows[:, 0] / (rows[:, 1] - 2e-4)
    assert not np.allclose(plain, 500.0, rtol=0.05)


def test_effective_gain_refuses_an_open_loop_and_too_few_periods():
    rows = measure.read_periods(period_text(500.0))
    rows[:, 1] *= -1
    with pytest.raises(measure.MeasureError):
        measure.effective_gain(rows)
    with pytest.raises(measure.MeasureError):
        measure.effective_gain(measure.read_periods(period_text(500.0, count=4)))


def test_garbled_period_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_periods("period 3 0.5 -0.001 0.4\n")
    with pytest.raises(measure.MeasureError):
        measure.read_periods("period 3 0.5 nan 0.4 0.6\n")


def test_function_needs_its_gain_and_kicks():
    values = function_values(11.7e6)
    del values["p2_kick_sum_v"]
    with pytest.raises(measure.MeasureError):
        measure.function(values, period_text(128.0))
    with pytest.raises(measure.MeasureError):
        measure.function(function_values(11.7e6), "")


def offset_values(**changes):
    values = {"rf_ohms": 10e6, "rf_sheet_kohm": 1.7, "isum_zero": 0.0, "igate_zero": 0.0, "vsum_zero": 0.001,
              "isum_full": 50e-9, "igate_full": 0.0, "vsum_full": 0.001, "ripple_zero": 0.002,
              "cmdev_out_min": -0.004, "cmdev_out_max": -0.001}
    return values | changes


def test_offset_adds_the_summing_node_voltage():
    rf = 10e6
    values = offset_values(isum_zero=0.2e-9, isum_full=50.2e-9)
    figures = measure.offset(values, 25)
    assert figures["offset_pct"] == pytest.approx((0.2e-9 * rf + 0.001) / 0.5 * 100)
    assert figures["ota_remainder_pct"] == pytest.approx(0.2)
    assert figures["chopper_current_pct"] == 0
    assert figures["offset_silicon_pct"] == pytest.approx(figures["offset_pct"])
    assert figures["ripple_zero_mv"] == pytest.approx(2.0)
    assert figures["ripple_zero_pct"] == pytest.approx(0.4)
    values["vsum_zero"] = values["vsum_full"] = -0.001
    assert measure.offset(values, 25)["offset_pct"] == pytest.approx((0.2e-9 * rf - 0.001) / 0.5 * 100)


@pytest.mark.parametrize("low, high, middle", [(-0.009, -0.003, -6.0), (0.002, 0.011, 6.5), (-0.004, 0.001, -1.5)])
def test_output_common_mode_is_the_middle_of_its_range(low, high, middle):
    figures = measure.offset(offset_values(cmdev_out_min=low, cmdev_out_max=high), 25)
    assert figures["cm_out_mv"] == pytest.approx(middle)


@pytest.mark.parametrize("name", ["cmdev_out_min", "cmdev_out_max"])
def test_output_common_mode_needs_both_ends(name):
    values = offset_values()
    del values[name]
    with pytest.raises(measure.MeasureError, match=name):
        measure.offset(values, 25)
    values[name] = math.nan
    with pytest.raises(measure.MeasureError, match=name):
        measure.offset(values, 25)


def test_output_common_mode_refuses_swapped_ends():
    with pytest.raises(measure.MeasureError):
        measure.offset(offset_values(cmdev_out_min=-0.001, cmdev_out_max=-0.004), 25)


def test_silicon_resistance_at_the_ends_of_the_range():
    assert measure.silicon_resistance_factor(1.7, 85) == pytest.approx(0.8705, abs=1e-4)
    assert measure.silicon_resistance_factor(2.3, -40) == pytest.approx(1.1817, abs=1e-4)
    assert measure.silicon_resistance_factor(2.0, 25) == 1


@pytest.mark.parametrize("sign", [+1, -1])
def test_offset_counts_the_chopper_current(sign):
    rf = 10e6
    values = offset_values(isum_zero=0.2e-9, igate_zero=sign * 0.1e-9, isum_full=50.2e-9, igate_full=sign * 1e-9,
                           vsum_zero=0.0, vsum_full=0.0)
    figures = measure.offset(values, 25)
    full_scale = (50e-9 + sign * 0.9e-9) * rf
    assert figures["full_scale_v"] == pytest.approx(full_scale)
    assert figures["offset_pct"] == pytest.approx((0.2e-9 + sign * 0.1e-9) * rf / full_scale * 100)
    assert figures["chopper_current_pct"] == pytest.approx(sign * 0.1e-9 * rf / full_scale * 100)
    assert figures["ota_remainder_pct"] == 0


@pytest.mark.parametrize("name", ["igate_zero", "igate_full", "isum_zero", "ripple_zero"])
def test_offset_needs_every_current_and_its_ripple(name):
    values = offset_values()
    del values[name]
    with pytest.raises(measure.MeasureError, match=name):
        measure.offset(values, 25)


def test_silicon_offset_grows_where_r_f_falls():
    values = offset_values(vsum_full=0.001)
    figures = measure.offset(values, 85)
    assert figures["full_scale_silicon_v"] == pytest.approx(0.5 * 0.8705, rel=1e-4)
    assert figures["offset_silicon_pct"] == pytest.approx(0.001 / (0.5 * 0.8705) * 100, rel=1e-4)
    assert measure.offset(values, -40)["offset_silicon_pct"] < figures["offset_pct"]


def test_silicon_offset_needs_the_sheet_resistance():
    values = offset_values()
    del values["rf_sheet_kohm"]
    with pytest.raises(measure.MeasureError):
        measure.offset(values, 85)
    values["rf_sheet_kohm"] = 1700.0
    with pytest.raises(measure.MeasureError):
        measure.offset(values, 85)


def equalized_and_frozen(**changes):
    values = {"op_vout": 0.61, "op_zero_vout": 0.01, "rf_ohms": 10e6,
              "isum_zero": 0.1e-9, "igate_zero": 0.0, "vsum_zero": 0.0,
              "frozen0_vout": 0.010, "frozen1_vout": -0.004, "frozen2_vout": 0.006, "frozen3_vout": -0.004}
    return values | changes


def test_testmode_mean_of_four_phases():
    figures = measure.testmode(equalized_and_frozen())
    assert figures["testmode_error_pct"] == pytest.approx((0.002 - 0.001) / 0.6 * 100)
    assert figures["raw_offset_pct"] == pytest.approx(0.010 / 0.6 * 100)
    assert measure.testmode(equalized_and_frozen(frozen0_vout=-0.012))["raw_offset_pct"] == pytest.approx(-2.0)


def test_testmode_counts_the_chopper_current():
    figures = measure.testmode(equalized_and_frozen(igate_zero=-0.25e-9))
    assert figures["testmode_error_pct"] == pytest.approx((0.002 + 0.0015) / 0.6 * 100)
    values = equalized_and_frozen()
    del values["igate_zero"]
    with pytest.raises(measure.MeasureError, match="igate_zero"):
        measure.testmode(values)


def write_raw(folder, values):
    names = "".join(f"\t{k}\tv({name})\tvoltage\n" for k, name in enumerate(values))
    numbers = "".join(f"{' 0' if k == 0 else ''}\t{value:.15e}\n" for k, value in enumerate(values.values()))
    (folder / "noise_totals.raw").write_text(
        f"Title: test\nPlotname: Integrated Noise\nFlags: real\nNo. Variables: {len(values)}\nNo. Points: 1\n"
        f"Variables:\n{names}Values:\n{numbers}")


GENERATORS = {
    "onoise_total": 0.5e-3,
    "onoise_total.m.xdut.xcore.xcell.xypa0.msky130_fd_pr__nfet_01v8": 0.4e-3,
    "onoise_total.m.xdut.xcore.xcell.xypa0.msky130_fd_pr__nfet_01v8.1overf": 0.4e-3,
    "onoise_total.m.xdut.xaverager.xm1a.msky130_fd_pr__nfet_01v8.1overf": 0.3e-3,
}


def noise_values(**changes):
    """Noise at zero input, with the offset deck's windows giving an equalized full scale of 0.6 V and the frozen
    operating point a larger one, as the equalized product loses gain in settling."""
    values = {"noise_v": 0.5e-3, "rf_ohms": 12.5e6, "op_zero_vout": 0.0, "op_vout": 0.654,
              "isum_zero": 0.0, "igate_zero": 0.0, "vsum_zero": 0.0, "isum_full": 47e-9, "igate_full": 1e-9,
              "vsum_full": 0.0}
    return values | changes


def test_noise_in_percent_of_full_scale(tmp_path):
    write_raw(tmp_path, GENERATORS)
    figures = measure.noise(noise_values(), tmp_path, 27.0)
    resistors = (2 * 4 * 1.380649e-23 * 300.15 * 12.5e6 * 99) ** 0.5
    assert figures["resistor_noise_uv"] == pytest.approx(resistors * 1e6)
    assert figures["full_scale_v"] == pytest.approx(0.6)
    assert figures["noise_pct"] == pytest.approx((0.25e-6 + resistors**2) ** 0.5 / 0.6 * 100)
    assert figures["noise_equalized_pct"] == pytest.approx((0.09e-6 + resistors**2) ** 0.5 / 0.6 * 100)


def test_noise_is_referred_to_the_equalized_full_scale_not_the_frozen_one(tmp_path):
    write_raw(tmp_path, GENERATORS)
    total = math.sqrt(0.25e-6 + measure.resistor_noise(12.5e6, 27.0) ** 2)
    for frozen in (0.654, 0.9):
        figures = measure.noise(noise_values(op_vout=frozen), tmp_path, 27.0)
        assert figures["noise_pct"] == pytest.approx(total / 0.6 * 100)
        assert figures["noise_pct"] > 1.05 * total / frozen * 100


def test_noise_full_scale_is_less_the_zero_input_output(tmp_path):
    write_raw(tmp_path, GENERATORS)
    figures = measure.noise(noise_values(isum_zero=1e-9, isum_full=48e-9, vsum_zero=0.002, vsum_full=0.002),
                            tmp_path, 27.0)
    assert figures["full_scale_v"] == pytest.approx(0.6)
    with pytest.raises(measure.MeasureError, match="not positive"):
        measure.noise(noise_values(isum_full=-47e-9, igate_full=-1e-9), tmp_path, 27.0)


@pytest.mark.parametrize("name", ["isum_full", "igate_full", "vsum_full", "isum_zero", "igate_zero", "vsum_zero"])
def test_noise_needs_the_equalized_windows(tmp_path, name):
    write_raw(tmp_path, GENERATORS)
    values = noise_values()
    del values[name]
    with pytest.raises(measure.MeasureError, match=name):
        measure.noise(values, tmp_path, 27.0)


def test_noise_finds_the_extracted_core(tmp_path):
    extracted = {"onoise_total": 0.5e-3,
                 "onoise_total.m.xdut.xcore.x17.msky130_fd_pr__nfet_01v8": 0.4e-3,
                 "onoise_total.m.xdut.xcore.x17.msky130_fd_pr__nfet_01v8.1overf": 0.4e-3,
                 "onoise_total.m.xdut.xaverager.xm1a.msky130_fd_pr__nfet_01v8.1overf": 0.3e-3}
    write_raw(tmp_path, extracted)
    figures = measure.noise(noise_values(), tmp_path, 27.0)
    resistors = measure.resistor_noise(12.5e6, 27.0)
    assert figures["noise_equalized_pct"] == pytest.approx((0.09e-6 + resistors**2) ** 0.5 / 0.6 * 100)


def test_noise_refuses_shares_that_do_not_add_up(tmp_path):
    write_raw(tmp_path, GENERATORS | {"onoise_total.m.xdut.xcore.xcell.xypa0.msky130_fd_pr__nfet_01v8.1overf": 0.8e-3})
    with pytest.raises(measure.MeasureError):
        measure.noise(noise_values(), tmp_path, 27.0)


def test_noise_needs_a_source_and_its_raw_file(tmp_path):
    values = noise_values(noise_v=0.0)
    write_raw(tmp_path, GENERATORS)
    with pytest.raises(measure.MeasureError):
        measure.noise(values, tmp_path, 27.0)
    values["noise_v"] = 0.5e-3
    (tmp_path / "noise_totals.raw").write_text("Title: cut short\n")
    with pytest.raises(measure.MeasureError):
        measure.noise(values, tmp_path, 27.0)


@pytest.mark.parametrize("limit, passes", [(0.019, True), (-0.019, True), (0.021, False), (-0.021, False)])
def test_common_mode_check(limit, passes):
    values = {"cmdev_out": limit, "cmdev_sum": 0.0}
    if passes:
        measure.check_common_modes(values)
    else:
        with pytest.raises(measure.MeasureError):
            measure.check_common_modes(values)


def test_read_values_skips_garbled_lines_and_keeps_a_nan():
    values = measure.read_values("a = 1.5e-3\nb = 1.2.3\nc = nan\nd = 2 from= 3\ne = -inf\n")
    assert values.keys() == {"a", "c", "e"}
    assert values["a"] == 1.5e-3 and math.isnan(values["c"]) and values["e"] == -math.inf


def test_a_common_mode_printed_as_nan_fails():
    values = measure.read_values("cmdev_out = 0.001\ncmdev_sum = nan\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.check_common_modes(values)


def sweep_text(curves, cm=0.001):
    x = np.linspace(-0.01, 0.01, 11)
    return "".join(f"sweep {name} {a:.6g} {b:.9g} {cm} {-cm}\n" for name, y in curves.items() for a, b in zip(x, y(x)))


CURVES = {
    "x_at_0.01": lambda x: 30 * x,
    "x_at_-0.01": lambda x: -30 * x + 1e3 * x**2,
    "y_at_0.01": lambda x: 30 * x,
    "y_at_-0.01": lambda x: -30 * x,
}


def test_linearity_from_sweeps():
    values = {"op_vout": 0.3, "op_zero_vout": 0.0}
    figures = measure.linearity(values, sweep_text(CURVES))
    assert figures["nonlinearity_pct"] == pytest.approx(1e3 * 0.6e-4 / 0.3 * 100)


def test_linearity_needs_four_whole_sweeps():
    values = {"op_vout": 0.3, "op_zero_vout": 0.0}
    with pytest.raises(measure.MeasureError):
        measure.linearity(values, sweep_text({"x_at_0.01": CURVES["x_at_0.01"]}))
    short = "\n".join(sweep_text(CURVES).splitlines()[:-1])
    with pytest.raises(measure.MeasureError):
        measure.linearity(values, short)


def test_linearity_refuses_a_point_off_the_common_mode():
    with pytest.raises(measure.MeasureError):
        measure.linearity({"op_vout": 0.3, "op_zero_vout": 0.0}, sweep_text(CURVES, cm=0.03))


def test_sweeps_refuse_one_point_on_a_false_solution():
    lines = sweep_text(CURVES).splitlines()
    assert len(measure.checked_sweeps("\n".join(lines))) == 4
    words = lines[8].split()
    lines[8] = " ".join(words[:4] + ["15513.9", "15514"])
    with pytest.raises(measure.MeasureError, match="x_at_0.01"):
        measure.checked_sweeps("\n".join(lines))


def test_garbled_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_sweeps("sweep x_at_0.01 0.0 abc 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_sweeps("sweep x_at_0.01 0.0 0.1 0\n")


def test_main_fails_without_a_log(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.main(["noise", str(tmp_path)])


EQUALIZED = ("isum_zero = 0\nigate_zero = 0\nvsum_zero = 0\nisum_full = 4.7e-08\nigate_full = 1e-09\n"
             "vsum_full = 0\n")


def test_main_fails_without_a_common_mode_check(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_raw(tmp_path, GENERATORS)
    write_log(tmp_path, "op_zero_vout = 0.0\nnoise_v = 5e-4\nrf_ohms = 12.5e6\n" + EQUALIZED)
    with pytest.raises(measure.MeasureError):
        measure.main(["noise", str(tmp_path)])


def test_main_fails_on_a_missing_value(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_raw(tmp_path, GENERATORS)
    write_log(tmp_path, "cmdev_out = 0.001\nnoise_v = 5e-4\nrf_ohms = 12.5e6\n" + EQUALIZED.replace("isum_full = 4.7e-08\n", ""))
    with pytest.raises(measure.MeasureError):
        measure.main(["noise", str(tmp_path)])


def test_main_prints_figures(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_raw(tmp_path, GENERATORS)
    write_log(tmp_path, "op_zero_vout = 0.0\ncmdev_out = 0.001\nnoise_v = 5e-4\nrf_ohms = 12.5e6\n" + EQUALIZED)
    measure.main(["noise", str(tmp_path)])
    assert "noise_pct = 0.0833" in capsys.readouterr().out


def test_main_needs_the_corner_temperature_for_noise(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    write_raw(tmp_path, GENERATORS)
    write_log(tmp_path, "op_zero_vout = 0.0\ncmdev_out = 0.001\nnoise_v = 5e-4\nrf_ohms = 12.5e6\n" + EQUALIZED)
    with pytest.raises(measure.MeasureError):
        measure.main(["noise", str(tmp_path)])


def test_main_refuses_an_unknown_bench(tmp_path):
    write_log(tmp_path, "cmdev_out = 0.001\n")
    with pytest.raises(measure.MeasureError):
        measure.main(["nokit", str(tmp_path)])


def test_recorded_run_log():
    values = measure.read_values((CASES / "noise_run.txt").read_text())
    assert values["op_vout"] == pytest.approx(0.3863)
    assert values["op_zero_vout"] == pytest.approx(8.34187e-11)
    assert values["noise_v"] == pytest.approx(0.000577644)
    measure.check_common_modes(values)


def sine_values(**changes):
    values = {"rf_ohms": 12e6, "isum_full": 50e-9, "igate_full": 0.0, "vsum_full": 0.0,
              "isum_sine": 25.5e-9, "igate_sine": 0.0, "vsum_sine": 0.0, "ripple_pp": 0.3}
    return values | changes


def test_sine_mean_against_half_the_full_scale():
    figures = measure.sine(sine_values())
    assert figures["sine_mean_error_pct"] == pytest.approx(2.0)
    assert figures["sine_ripple_pct"] == pytest.approx(50.0)
    assert measure.sine(sine_values(isum_sine=-25e-9))["sine_mean_error_pct"] == pytest.approx(-200.0)


def test_sine_counts_the_chopper_current():
    figures = measure.sine(sine_values(igate_full=2e-9, igate_sine=-0.5e-9))
    assert figures["sine_mean_error_pct"] == pytest.approx((2 * 25e-9 / 52e-9 - 1) * 100)
    values = sine_values()
    del values["igate_sine"]
    with pytest.raises(measure.MeasureError, match="igate_sine"):
        measure.sine(values)


@pytest.mark.parametrize("order", [(0.004, -0.012, 0.001, 0.002), (-0.012, 0.004, 0.002, 0.001)])
def test_startup_keeps_the_worst_deviation_with_its_sign(order):
    values = dict(zip(("started_out", "started_sum", "stopped_out", "stopped_sum"), order))
    values |= {"step_base": 0.0, "step_peak": 0.030, "step_final": 0.010, "step_trough": 0.006,
               "step_low": 0.0, "step_crest": 0.030}
    figures = measure.startup(values)
    assert figures["cm_error_mv"] == pytest.approx(-12.0)
    assert figures["cmfb_overshoot_pct"] == pytest.approx(20.0)
    assert figures["cm_step_peak_mv"] == pytest.approx(30.0)


def test_step_that_settles_at_a_new_level():
    values = {"step_base": -0.008, "step_final": 0.010, "step_peak": 0.0112, "step_trough": 0.0096,
              "step_low": -0.008, "step_crest": 0.0112}
    figures = measure.step_response(values)
    assert figures["cmfb_overshoot_pct"] == pytest.approx(1.2 / 18 * 100)
    assert figures["cm_step_final_mv"] == pytest.approx(18.0)
    values |= {"step_base": 0.008, "step_final": -0.010, "step_peak": 0.008, "step_crest": 0.008,
               "step_low": -0.0112, "step_trough": -0.0112}
    assert measure.step_response(values)["cmfb_overshoot_pct"] == pytest.approx(1.2 / 18 * 100)


def test_startup_without_overshoot():
    values = {"started_out": 0.001, "started_sum": 0.0, "stopped_out": 0.0, "stopped_sum": 0.0,
              "step_base": 0.0, "step_peak": 0.030, "step_final": 0.010, "step_trough": 0.012,
              "step_low": 0.0, "step_crest": 0.030}
    assert measure.startup(values)["cmfb_overshoot_pct"] == 0.0
    values |= {"step_peak": 0.010, "step_low": 0.010}
    with pytest.raises(measure.MeasureError):
        measure.startup(values)
    del values["step_crest"]
    with pytest.raises(measure.MeasureError):
        measure.startup(values)


def test_processor_seconds_from_a_time_file(tmp_path):
    path = tmp_path / "run.time"
    path.write_text("Command exited with non-zero status 1\ncpu_seconds = 78.80 + 0.84\n")
    assert measure.processor_seconds(path) == pytest.approx(79.64)
    assert measure.processor_seconds(tmp_path / "missing.time") is None


def wake_log(outputs, fall=5e-6, period=10e-6):
    lines = [f"wake {k} {fall + period * k:.9g} {fall + period * (k + 1):.9g} {value:.9g}"
             for k, value in enumerate(outputs)]
    return "\n".join(lines) + "\n"


def settling(tau_s, final=0.6, periods=120, period=10e-6):
    ends = period * np.arange(1, periods + 1)
    return final * (1 - np.exp(-ends / tau_s))


def test_wake_time_of_an_exponential():
    # 1% of the final value is reached at tau ln(100), 368 us for tau = 80 us, so the last period outside the band
    # ends at 360 us
    rows = measure.read_wake(wake_log(settling(80e-6)))
    seconds, settled = measure.wake_time(rows, 5e-6)
    assert seconds == pytest.approx(360e-6)
    assert settled == pytest.approx(0.6, rel=1e-4)


def test_wake_time_doubles_with_the_time_constant():
    rows = measure.read_wake(wake_log(settling(40e-6)))
    assert measure.wake_time(rows, 5e-6)[0] == pytest.approx(180e-6)


def test_wake_time_counts_an_overshoot_from_above():
    outputs = settling(80e-6)
    outputs[50] = 0.62
    assert measure.wake_time(measure.read_wake(wake_log(outputs)), 5e-6)[0] == pytest.approx(510e-6)


def test_wake_time_refuses_an_output_still_moving():
    with pytest.raises(measure.MeasureError, match="had not settled"):
        measure.wake_time(measure.read_wake(wake_log(settling(300e-6))), 5e-6)


def test_wake_time_refuses_a_negative_full_scale_and_no_wake_up():
    with pytest.raises(measure.MeasureError):
        measure.wake_time(measure.read_wake(wake_log(-settling(80e-6))), 5e-6)
    with pytest.raises(measure.MeasureError, match="no wake-up"):
        measure.wake_time(measure.read_wake(wake_log(np.full(120, 0.6))), 5e-6)


def test_wake_periods_must_follow_one_another():
    text = wake_log(settling(80e-6)).replace("wake 7 ", "wake 7 1e-3 ", 1)
    with pytest.raises(measure.MeasureError):
        measure.read_wake(text)
    lines = wake_log(settling(80e-6)).splitlines()
    del lines[30]
    with pytest.raises(measure.MeasureError, match="gap"):
        measure.read_wake("\n".join(lines))
    with pytest.raises(measure.MeasureError):
        measure.read_wake("wake 0 5e-06 1.5e-05 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wake("")


def test_wakeup_scales_with_silicon_r_f_at_cold():
    text = wake_log(settling(80e-6))
    values = measure.read_values("pd_fall_s = 5e-06\nrf_sheet_kohm = 2.3\n")
    figures = measure.wakeup(values, text, -40)
    assert figures["wakeup_us"] == pytest.approx(360)
    assert figures["wakeup_silicon_us"] == pytest.approx(360 * measure.silicon_resistance_factor(2.3, -40))
    assert figures["wakeup_silicon_us"] > figures["wakeup_us"]
    with pytest.raises(measure.MeasureError):
        measure.wakeup(measure.read_values("rf_sheet_kohm = 2.3\n"), text, -40)


def powerdown_values(**changes):
    values = {"supply_current_a": 42.5e-9, "supply_v": 1.89}
    values |= {f"level_{node}": (1.89 if rail == "vdd" else 0.0) for node, rail in measure.POWERDOWN_RAILS.items()}
    return values | changes


def test_powerdown_current_in_nanoamperes():
    figures = measure.powerdown(powerdown_values(level_sum_p=0.004, level_loadbias=1.883))
    assert figures["supply_current_na"] == pytest.approx(42.5)
    assert figures["level_error_mv"] == pytest.approx(7.0)
    assert measure.powerdown(powerdown_values(supply_current_a=85e-9))["supply_current_na"] == pytest.approx(85.0)


def test_powerdown_refuses_a_current_into_the_supply():
    with pytest.raises(measure.MeasureError, match="into the supply"):
        measure.powerdown(powerdown_values(supply_current_a=-42.5e-9))


@pytest.mark.parametrize("node, level, error", [("loadbias", 0.0, 1890.0), ("vcm", 0.91, 910.0), ("outp", -0.06, 60.0),
                                                ("iref", 1.83, 60.0)])
def test_powerdown_gives_the_worst_level_from_its_rail(node, level, error):
    figures = measure.powerdown(powerdown_values(**{f"level_{node}": level, "level_sum_p": 0.004}))
    assert figures["level_error_mv"] == pytest.approx(error)
    assert figures["supply_current_na"] == pytest.approx(42.5)


@pytest.mark.parametrize("name", ["supply_current_a", "supply_v", "level_cmctl", "level_sum_n"])
def test_powerdown_needs_every_value(name):
    values = powerdown_values()
    del values[name]
    with pytest.raises(measure.MeasureError, match=name):
        measure.powerdown(values)
    with pytest.raises(measure.MeasureError, match=name):
        measure.powerdown(powerdown_values(**{name: math.nan}))


def test_main_reads_a_recorded_powerdown_log(tmp_path, capsys):
    write_log(tmp_path, (CASES / "powerdown_run.txt").read_text())
    measure.main(["powerdown", str(tmp_path)])
    assert "supply_current_na = 76.0674" in capsys.readouterr().out


def test_main_fails_on_a_garbled_powerdown_log(tmp_path):
    text = (CASES / "powerdown_run.txt").read_text().replace("supply_current_a = ", "supply_current_a = x")
    write_log(tmp_path, text)
    with pytest.raises(measure.MeasureError, match="supply_current_a"):
        measure.main(["powerdown", str(tmp_path)])
