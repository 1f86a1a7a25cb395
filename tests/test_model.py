import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import model_bench as bench  # noqa: E402
from model.channel import (Channel, ModelError, channel_from_figures, clipping_onset, fit_power_law,  # noqa: E402
                           fit_slope_factors, parameter_figures, remainder_statistics, sweep_error_pct,
                           thermal_voltage)

RUN = ROOT / "tests/cases/model_tt"

CHANNEL = Channel(celsius=27.0, tail_current=4e-6, slope_x=1.6, slope_y=1.75, core_offset=0.0, equalized_factor=0.92,
                  feedback_resistance=12.5e6, frozen_gain=500.0, effective_gain=480.0, ota_offset=0.0,
                  frozen_resistance=300e6, equalized_resistance=20e6, ota_offset_sigma=400e-6,
                  noise_current=3e-11, noise_exponent=1.0)
CHOPPED = replace(CHANNEL, gate_resistance=1.25e6, injection_sigma=5e-12, injection_correlation=-0.3)

# eight draws of the remainder and the gate current, the current partly following the remainder
REMAINDERS = np.array([-50e-6, 37e-6, 12e-6, -8e-6, 61e-6, -23e-6, 4e-6, -30e-6])
GATE_CURRENTS = REMAINDERS / 1.25e6 + np.array([3e-12, -6e-12, 1e-12, 7e-12, -2e-12, 0.5e-12, -4e-12, 2e-12])


def log(name):
    return (RUN / f"{name}.txt").read_text()


def grid():
    levels = [-0.01, -0.005, 0.0, 0.005, 0.01]
    return np.array([(vx, vy) for vx in levels for vy in levels]).T


def sweeps_of(channel):
    steps = np.linspace(-0.01, 0.01, 11)
    found = {}
    for name in ("x_at_1", "x_at_-1", "y_at_1", "y_at_-1"):
        vx, vy = bench_inputs(name, steps)
        found[name] = np.column_stack([steps, channel.frozen_output(vx, vy), np.zeros(11), np.zeros(11)])
    return found


def bench_inputs(name, steps):
    other = np.full(len(steps), 0.01 if name.endswith("_1") and not name.endswith("-1") else -0.01)
    return (steps, other) if name.startswith("x") else (other, steps)


# equations with known answers

def test_thermal_voltage_at_room_temperature():
    assert thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


def test_small_signal_product():
    ut = thermal_voltage(27.0)
    expected = 4e-6 * 1e-4 * 2e-4 / (4 * 1.6 * 1.75 * ut**2)
    assert CHANNEL.core_current(1e-4, 2e-4) == pytest.approx(expected, rel=1e-4)


def test_frozen_output_is_the_transimpedance_times_the_product():
    ut = thermal_voltage(27.0)
    current = 4e-6 * 1e-4 * 1e-4 / (4 * 1.6 * 1.75 * ut**2)
    assert CHANNEL.frozen_output(1e-4, 1e-4) == pytest.approx(current * 12.5e6 * 500 / 501, rel=1e-4)


@pytest.mark.parametrize("change", [{"tail_current": 2e-6}, {"slope_x": 3.2}, {"slope_y": 3.5},
                                    {"feedback_resistance": 25e6}])
def test_a_factor_of_two_is_caught_by_the_comparison(change):
    sweeps = sweeps_of(CHANNEL)
    full_scale = CHANNEL.frozen_full_scale()
    assert sweep_error_pct(CHANNEL, sweeps, full_scale) < 1e-9
    assert sweep_error_pct(replace(CHANNEL, **change), sweeps, full_scale) > 40


def test_tanh_compresses_at_full_scale():
    ut = thermal_voltage(27.0)
    linear = 4e-6 * 0.01 * 0.01 / (4 * 1.6 * 1.75 * ut**2)
    compression = math.tanh(0.01 / (2 * 1.6 * ut)) * math.tanh(0.01 / (2 * 1.75 * ut)) / (
        0.01 / (2 * 1.6 * ut) * 0.01 / (2 * 1.75 * ut))
    assert CHANNEL.core_current(0.01, 0.01) == pytest.approx(linear * compression, rel=1e-9)
    assert 0.985 < compression < 0.995


def test_equalized_full_scale_carries_both_gain_factors():
    ratio = CHANNEL.full_scale() / CHANNEL.frozen_full_scale()
    assert ratio == pytest.approx(0.92 * (480 / 481) / (500 / 501), rel=1e-9)


def test_offset_through_the_noise_gain():
    assert CHANNEL.offset_sigma() == pytest.approx(400e-6 * (1 + 12.5e6 / 20e6))


def test_noise_of_a_pure_flicker_density():
    resistors = 2 * 4 * 1.380649e-23 * 300.15 * 12.5e6 * 99
    expected = math.sqrt((12.5e6 * 500 / 501) ** 2 * 9e-22 * math.log(100) + resistors)
    assert CHANNEL.noise_rms() == pytest.approx(expected, rel=1e-9)


def test_noise_of_a_flatter_density():
    flat = replace(CHANNEL, noise_exponent=0.5)
    current = 9e-22 * (100**0.5 - 1) / 0.5
    resistors = 2 * 4 * 1.380649e-23 * 300.15 * 12.5e6 * 99
    assert flat.noise_rms() == pytest.approx(math.sqrt((12.5e6 * 500 / 501) ** 2 * current + resistors), rel=1e-9)


def test_remainder_through_the_gate_and_core_resistances():
    currents = REMAINDERS / 1.25e6
    sigma, injection, _ = remainder_statistics(REMAINDERS, currents, 1.25e6)
    channel = replace(CHANNEL, ota_offset_sigma=sigma, gate_resistance=1.25e6, injection_sigma=injection)
    assert injection == pytest.approx(0, abs=1e-20)
    assert channel.remainder_gain() == pytest.approx(1 + 10 + 0.625)
    assert channel.offset_sigma() == pytest.approx(np.std(REMAINDERS, ddof=1) * 11.625, rel=1e-9)


@pytest.mark.parametrize("factor", [1.0, 0.87])
def test_offset_is_the_sample_sigma_of_every_draw_at_the_output(factor):
    sigma, injection, correlation = remainder_statistics(REMAINDERS, GATE_CURRENTS, 1.25e6)
    channel = replace(CHANNEL, ota_offset_sigma=sigma, gate_resistance=1.25e6, injection_sigma=injection,
                      injection_correlation=correlation).with_resistance_factor(factor)
    resistance = 12.5e6 * factor
    outputs = REMAINDERS * (1 + resistance / 20e6) + resistance * GATE_CURRENTS
    assert channel.offset_sigma() == pytest.approx(np.std(outputs, ddof=1), rel=1e-9)
    reversed_current = REMAINDERS * (1 + resistance / 20e6) - resistance * GATE_CURRENTS
    assert channel.offset_sigma() > 1.3 * np.std(reversed_current, ddof=1)


def test_injection_is_the_gate_current_beyond_the_remainders():
    _, injection, _ = remainder_statistics(REMAINDERS, GATE_CURRENTS, 1.25e6)
    assert injection == pytest.approx(np.std(GATE_CURRENTS - REMAINDERS / 1.25e6, ddof=1), rel=1e-9)
    _, doubled, _ = remainder_statistics(REMAINDERS, GATE_CURRENTS, 2.5e6)
    assert doubled > 2 * injection


@pytest.mark.parametrize("remainders, currents, resistance", [
    (REMAINDERS[:2], GATE_CURRENTS[:2], 1.25e6),
    (REMAINDERS, GATE_CURRENTS[:-1], 1.25e6),
    (np.where(REMAINDERS > 60e-6, np.nan, REMAINDERS), GATE_CURRENTS, 1.25e6),
    (np.full(8, 20e-6), GATE_CURRENTS, 1.25e6),
    (REMAINDERS, GATE_CURRENTS, -1.25e6),
])
def test_remainder_statistics_refuse_bad_draws(remainders, currents, resistance):
    with pytest.raises(ModelError):
        remainder_statistics(remainders, currents, resistance)


def test_gate_resistance_loads_the_equalized_transimpedance():
    assert CHOPPED.equalized_transimpedance() == pytest.approx(12.5e6 / (1 + (1 + 10) / 480), rel=1e-12)
    assert CHANNEL.equalized_transimpedance() == pytest.approx(12.5e6 * 480 / 481, rel=1e-12)


def test_silicon_resistance_scales_full_scale_and_noise_gain():
    hot = CHANNEL.with_resistance_factor(0.87)
    assert hot.full_scale() == pytest.approx(0.87 * CHANNEL.full_scale(), rel=1e-9)
    assert hot.offset_sigma() == pytest.approx(400e-6 * (1 + 0.87 * 12.5e6 / 20e6))


def test_printed_parameters_give_back_the_channel():
    again = channel_from_figures(parameter_figures(CHOPPED), 27.0)
    for field in CHOPPED.__dataclass_fields__:
        assert getattr(again, field) == pytest.approx(getattr(CHOPPED, field), rel=1e-12, abs=1e-30)


def test_printed_parameters_must_all_be_there():
    figures = parameter_figures(CHANNEL)
    del figures["slope_factor_y"]
    with pytest.raises(ModelError):
        channel_from_figures(figures, 27.0)


# clipping

def test_clipping_onset_between_points():
    intended = np.array([0.5, 1.0, 1.5, 2.0])
    output = intended * 0.998 * np.array([1.0, 1.0, 0.995, 0.975])
    assert clipping_onset(intended, output) == pytest.approx(1.489515 + 0.25 * (1.9461 - 1.489515))


def test_clipping_onset_needs_clipping():
    intended = np.array([0.5, 1.0, 1.5])
    with pytest.raises(ModelError):
        clipping_onset(intended, intended)


def test_clipping_onset_needs_rising_points():
    with pytest.raises(ModelError):
        clipping_onset([1.0, 0.5, 1.5], [1.0, 0.5, 1.0])


# fits

@pytest.mark.parametrize("slopes", [(1.6, 1.75), (1.75, 1.6)])
def test_fit_recovers_unequal_slope_factors_in_both_orders(slopes):
    vx, vy = grid()
    current = replace(CHANNEL, slope_x=slopes[0], slope_y=slopes[1]).core_current(vx, vy)
    slope_x, slope_y, misfit = fit_slope_factors(vx, vy, current, 4e-6, 27.0)
    assert (slope_x, slope_y) == pytest.approx(slopes, rel=1e-6)
    assert misfit < 1e-9


def test_fit_needs_two_levels_of_each_input():
    vx = np.array([0.01, -0.01, 0.01, -0.01, 0.005])
    vy = np.array([0.01, 0.01, -0.01, -0.01, 0.01])
    with pytest.raises(ModelError):
        fit_slope_factors(vx, vy, CHANNEL.core_current(vx, vy), 4e-6, 27.0)


def test_fit_refuses_an_inverted_product():
    vx, vy = grid()
    with pytest.raises(ModelError):
        fit_slope_factors(vx, vy, -CHANNEL.core_current(vx, vy), 4e-6, 27.0)


def test_fit_refuses_a_tail_current_of_zero():
    vx, vy = grid()
    with pytest.raises(ModelError):
        fit_slope_factors(vx, vy, CHANNEL.core_current(vx, vy), 0.0, 27.0)


def test_power_law_fit():
    frequency = np.logspace(0, 2, 21)
    density = np.sqrt(3e-8 * frequency**-0.84)
    level, exponent = fit_power_law(frequency, density)
    assert level == pytest.approx(3e-8, rel=1e-9)
    assert exponent == pytest.approx(0.84, rel=1e-9)


def test_power_law_refuses_a_zero_density():
    with pytest.raises(ModelError):
        fit_power_law([1, 10, 100], [1e-7, 0.0, 1e-8])


# comparison

@pytest.mark.parametrize("where", ["x_at_1", "y_at_-1"])
def test_sweep_error_finds_the_worst_point_in_any_sweep(where):
    sweeps = sweeps_of(CHANNEL)
    full_scale = CHANNEL.frozen_full_scale()
    sweeps[where] = sweeps[where].copy()
    sweeps[where][3, 1] += 0.02 * full_scale
    other = "y_at_1" if where == "x_at_1" else "x_at_-1"
    sweeps[other] = sweeps[other].copy()
    sweeps[other][5, 1] -= 0.01 * full_scale
    assert sweep_error_pct(CHANNEL, sweeps, full_scale) == pytest.approx(2.0, rel=1e-6)


def test_sweep_error_needs_the_four_sweeps():
    sweeps = sweeps_of(CHANNEL)
    del sweeps["y_at_-1"]
    with pytest.raises(ModelError):
        sweep_error_pct(CHANNEL, sweeps, 0.6)


def test_sweep_error_needs_a_positive_full_scale():
    with pytest.raises(ModelError):
        sweep_error_pct(CHANNEL, sweeps_of(CHANNEL), -0.6)


# block results of a recorded run at tt

def test_core_parameters_of_the_recorded_run():
    core = bench.core_parameters(log("model_core"), 27.0)
    assert core["tail_current"] == pytest.approx(3.78984e-6)
    assert core["slope_x"] == pytest.approx(1.6008, rel=1e-3)
    assert core["slope_y"] == pytest.approx(1.7167, rel=1e-3)
    assert core["misfit"] < 5e-4
    assert core["frozen_resistance"] == pytest.approx(0.01 / 3.15468e-11, rel=1e-4)


def test_averager_parameters_of_the_recorded_run():
    averager = bench.averager_parameters(log("model_averager"))
    assert averager["frozen_gain"] == pytest.approx(0.646389 / 0.00132274, rel=1e-5)
    assert averager["feedback_resistance"] == pytest.approx(0.647712 / 5.10798e-8, rel=1e-5)
    assert averager["ota_offset"] == pytest.approx(0, abs=1e-6)


def test_recorded_run_predicts_its_sweep():
    core = bench.core_parameters(log("model_core"), 27.0)
    averager = bench.averager_parameters(log("model_averager"))
    channel = replace(CHANNEL, tail_current=core["tail_current"], slope_x=core["slope_x"], slope_y=core["slope_y"],
                      core_offset=core["core_offset"], feedback_resistance=averager["feedback_resistance"],
                      frozen_gain=averager["frozen_gain"], ota_offset=averager["ota_offset"])
    text = log("linearity")
    full_scale = measure.full_scale_frozen(measure.read_values(text))
    assert sweep_error_pct(channel, measure.read_sweeps(text), full_scale) < 0.05
    doubled = replace(channel, tail_current=2 * channel.tail_current)
    assert sweep_error_pct(doubled, measure.read_sweeps(text), full_scale) > 90


FULL_SCALE_CURRENT = 5.10798e-8
LOADED_VSUM = np.array([-0.00138039, -0.00138046, -0.00138052, -0.00138057])
LOADED_IGATE = np.array([-7.27655e-11, -7.27703e-11, -7.27741e-11, -7.27774e-11])


def test_loaded_parameters_of_the_recorded_run():
    averager = bench.averager_parameters(log("model_averager"))
    loaded = bench.loaded_parameters(log("model_loaded"), averager, FULL_SCALE_CURRENT)
    settled = LOADED_VSUM + 0.647712 / 5.10798e-8 * (FULL_SCALE_CURRENT + LOADED_IGATE)
    assert loaded["effective_gain"] == pytest.approx(-settled.mean() / LOADED_VSUM.mean(), rel=1e-5)
    assert loaded["gate_resistance"] == pytest.approx(LOADED_VSUM.mean() / LOADED_IGATE.mean(), rel=1e-6)
    assert 18e6 < loaded["gate_resistance"] < 20e6


def test_chopped_draw_of_the_recorded_run():
    assert bench.chopped_draws(log("model_chopped_1")) == pytest.approx([1.01096e-05, 4.91507e-12, 0.0015824])


class RecordedRuns:
    """Stands in for a sign-off run, giving every draw the recorded one, with vcm off mid-supply or a failed
    transient where asked."""

    def __init__(self, false_names, failed_names=()):
        self.false_names, self.failed_names, self.names = false_names, set(failed_names), []

    def deck(self, deck, name=None, before=(), after=()):
        self.names.append(name)
        if name in self.failed_names:
            raise measure.MeasureError("ngspice failed on model_chopped.sp")
        text = log("model_chopped_1")
        return text.replace("0.0015824", "0.31") if name in self.false_names else text


def test_every_seed_is_a_draw_of_its_own():
    run = RecordedRuns(set())
    remainders, currents = bench.mismatch_draws(run)
    assert run.names == [f"model_chopped_{seed}.sp" for seed in range(1, 31)]
    assert remainders == pytest.approx(np.full(30, 1.01096e-05))
    assert currents == pytest.approx(np.full(30, 4.91507e-12))


def test_a_false_operating_point_is_solved_again():
    run = RecordedRuns({"model_chopped_7.sp"})
    bench.mismatch_draws(run)
    assert run.names[6:8] == ["model_chopped_7.sp", "model_chopped_7_stepped.sp"]
    assert len(run.names) == 31


def test_a_failed_transient_is_solved_again():
    run = RecordedRuns(set(), {"model_chopped_22.sp"})
    remainders, _ = bench.mismatch_draws(run)
    assert run.names[21:23] == ["model_chopped_22.sp", "model_chopped_22_stepped.sp"]
    assert len(remainders) == 30


def test_a_transient_that_fails_again_fails():
    with pytest.raises(measure.MeasureError):
        bench.mismatch_draws(RecordedRuns(set(), {"model_chopped_22.sp", "model_chopped_22_stepped.sp"}))


def test_a_false_operating_point_that_stays_fails():
    with pytest.raises(measure.MeasureError):
        bench.mismatch_draws(RecordedRuns({"model_chopped_7.sp", "model_chopped_7_stepped.sp"}))


def test_equalized_parameters_of_the_recorded_run():
    equalized = bench.equalized_parameters(log("model_equalized"))
    assert equalized["equalized_factor"] == pytest.approx(4.72314 / 5.10798, rel=1e-6)
    assert equalized["equalized_resistance"] == pytest.approx(0.01 / (4.7813e-8 - 4.72314e-8), rel=1e-4)


def test_noise_parameters_of_the_recorded_run():
    noise = bench.noise_parameters(log("model_noise"), 12.66e6)
    assert noise["noise_simulated"] == pytest.approx(961.951e-6)
    assert 0.7 < noise["noise_exponent"] < 1.0



def test_model_noise_is_referred_to_the_equalized_full_scale():
    details = {"core": {"amplitude": 0.01, "misfit": 0.001}, "averager": {"sheet_kohm": 2.0},
               "noise": {"noise_simulated": 700e-6}}
    figures = bench.figures(CHOPPED, details)
    assert figures["full_scale_v"] < 0.95 * figures["full_scale_frozen_v"]
    assert figures["noise_pct"] == pytest.approx(CHOPPED.noise_rms() / figures["full_scale_v"] * 100)


# missing and garbled block results

def without(text, pattern):
    return "\n".join(line for line in text.splitlines() if pattern not in line)


@pytest.mark.parametrize("pattern", ["core grid 0 0 ", "core_apart_idiff", "cmdev_hold"])
def test_core_parameters_need_every_line(pattern):
    with pytest.raises(measure.MeasureError):
        bench.core_parameters(without(log("model_core"), pattern), 27.0)


def test_garbled_core_line_fails():
    text = log("model_core").replace("core grid 0.01 0.01 5.10798E-08 3.79014E-06", "core grid 0.01 0.01 5.1O798E-08 3.79014E-06")
    with pytest.raises(measure.MeasureError):
        bench.core_parameters(text, 27.0)


@pytest.mark.parametrize("pattern", ["averager test -", "rf_sheet_kohm", "cmdev_averager"])
def test_averager_parameters_need_every_line(pattern):
    with pytest.raises(measure.MeasureError):
        bench.averager_parameters(without(log("model_averager"), pattern))


def test_an_open_loop_averager_fails():
    text = log("model_averager").replace("-0.00132274", "0.00132274")
    with pytest.raises(measure.MeasureError):
        bench.averager_parameters(text)


def test_common_mode_off_by_more_than_20_mv_fails():
    text = log("model_averager").replace("cmdev_averager_out_1 = -0.00420337", "cmdev_averager_out_1 = -0.0242034")
    with pytest.raises(measure.MeasureError):
        bench.averager_parameters(text)


def test_loaded_averager_that_still_moves_fails():
    averager = bench.averager_parameters(log("model_averager"))
    text = log("model_loaded").replace("-0.00138057 -7.27774E-11", "-0.00138057 -1.27774E-11")
    with pytest.raises(measure.MeasureError):
        bench.loaded_parameters(text, averager, FULL_SCALE_CURRENT)


@pytest.mark.parametrize("change", [("loaded period -0.00138052", "other -0.00138052"),
                                    ("-7.27741E-11", "-7.27741E-1l"),
                                    ("-0.00476532", "nan")])
def test_loaded_averager_needs_four_whole_periods(change):
    averager = bench.averager_parameters(log("model_averager"))
    with pytest.raises(measure.MeasureError):
        bench.loaded_parameters(log("model_loaded").replace(*change), averager, FULL_SCALE_CURRENT)


def test_gate_current_of_the_wrong_sign_fails():
    averager = bench.averager_parameters(log("model_averager"))
    text = log("model_loaded").replace(" -7.27", " 7.27")
    with pytest.raises(measure.MeasureError):
        bench.loaded_parameters(text, averager, FULL_SCALE_CURRENT)


@pytest.mark.parametrize("change", [("remainder draw", "remainder dram"), ("4.91507E-12", "4.91507E-1z"),
                                    ("cmdev_chopped_sum_min = -0.00396219", "cmdev_chopped_sum_min = -0.0296219")])
def test_chopped_draw_needs_its_line_and_common_mode(change):
    with pytest.raises(measure.MeasureError):
        bench.chopped_draws(log("model_chopped_1").replace(*change))


def test_chopped_draw_without_common_mode_fails():
    with pytest.raises(measure.MeasureError):
        bench.chopped_draws(without(log("model_chopped_1"), "cmdev_chopped"))


def test_equalized_parameters_need_every_value():
    with pytest.raises(measure.MeasureError):
        bench.equalized_parameters(without(log("model_equalized"), "core_equalized_idiff"))


def test_garbled_density_fails():
    text = log("model_noise").replace("density spectrum 10 ", "density spectrum 10 x")
    with pytest.raises(measure.MeasureError):
        bench.noise_parameters(text, 12.66e6)


def test_noise_needs_its_spectrum():
    with pytest.raises(ModelError):
        bench.noise_parameters(without(log("model_noise"), "density"), 12.66e6)


def test_main_needs_the_signoff_environment():
    with pytest.raises(measure.MeasureError):
        bench.main({})
