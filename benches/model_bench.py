#!/usr/bin/env python3
"""The channel's model at the run's corner, with its parameters from block simulations, against the transistors on
the linearity sweep."""

import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import run_decks  # noqa: E402
from model.channel import (Channel, ModelError, clipping_onset, fit_power_law, fit_slope_factors,  # noqa: E402
                           parameter_figures, remainder_statistics, sweep_error_pct)

BENCHES = ROOT / "benches"
GRID_POINTS = 25
# one ngspice run a seed, each drawing the kit's mismatch afresh for the bias, averager and cmfb
MISMATCH_SEEDS = range(1, 31)
SETTLED = 1e-3
FALSE_COMMON_MODE = 0.1


class Run:
    """Simulations of the model's decks with the sign-off run's models and cells, in its folder."""

    def __init__(self, environment):
        try:
            self.folder, self.header, self.netlist = (
                environment[name] for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        except KeyError as missing:
            raise measure.MeasureError(f"{missing} is not set, so this is not a sign-off run") from None

    def deck(self, deck, **options):
        return run_decks.simulate(BENCHES / deck, self.folder, self.header, self.netlist, **options)


def rows(text, tag, name, numbers=4):
    """The numbers of every line 'TAG NAME N1 ... Nk' of a log."""
    found = [row for label, row in measure.tagged_rows(text, tag, numbers) if label == name]
    return np.array(found).reshape(-1, numbers)


def checked_values(text):
    values = measure.read_values(text)
    printed = [line.split("=")[0].strip().lower() for line in text.splitlines()
               if line.startswith("cmdev_") and " = " in line]
    if not printed:
        raise measure.MeasureError("a block run printed no common-mode check (cmdev_*)")
    measure.require(values, *printed)
    measure.check_common_modes(values)
    return values


def core_parameters(text, celsius):
    """I_T, n_x, n_y and the zero-input current from the phase-0 grid, and the frozen output resistance."""
    values = checked_values(text)
    grid = rows(text, "core", "grid")
    if len(grid) != GRID_POINTS:
        raise measure.MeasureError(f"expected {GRID_POINTS} core grid points, found {len(grid)}")
    vx, vy, current, supply = grid.T
    zero = (vx == 0) & (vy == 0)
    full = (vx == vx.max()) & (vy == vy.max())
    if zero.sum() != 1 or full.sum() != 1 or vx.max() <= 0:
        raise measure.MeasureError("the core grid has no single zero-input and full-scale point")
    offset, tail = current[zero][0], supply[zero][0]
    slope_x, slope_y, misfit = fit_slope_factors(vx, vy, current - offset, tail, celsius)
    apart, volts = measure.require(values, "core_apart_idiff", "core_apart_v")
    return {"tail_current": tail, "slope_x": slope_x, "slope_y": slope_y, "core_offset": offset,
            "frozen_resistance": positive_resistance(volts / (apart - offset), "the frozen core's output"),
            "misfit": misfit, "full_scale_current": current[full][0] - offset, "amplitude": vx.max()}


def positive_resistance(resistance, where):
    if not 1e5 < resistance < 1e12:
        raise measure.MeasureError(f"{where} resistance came out as {resistance:.4g} ohm, outside 0.1 Mohm to 1 Tohm")
    return resistance


def averager_parameters(text):
    """R_f, the OTA's frozen gain and its own offsets at the output and the summing nodes, from test currents of plus
    and minus full scale. The offsets are the mean of the two points, which holds for a linear stage."""
    values = checked_values(text)
    tests = rows(text, "averager", "test")
    if len(tests) != 2 or sorted(np.sign(tests[:, 0])) != [-1, 1]:
        raise measure.MeasureError("expected the averager at plus and minus the test current")
    plus, minus = (tests[np.sign(tests[:, 0]) == sign][0] for sign in (1, -1))
    current, vout, vsum, across = plus - minus
    gain = -vout / vsum if vsum else 0.0
    if not gain > 10:
        raise measure.MeasureError(f"the OTA's gain came out as {gain:.4g}, so its loop is not closed")
    resistance = across / current
    if not 1e6 < resistance < 1e8:
        raise measure.MeasureError(f"R_f came out as {resistance:.4g} ohm, outside 1 to 100 Mohm")
    sheet = measure.require(values, "rf_sheet_kohm")[0]
    offset = (plus + minus) / 2
    return {"feedback_resistance": resistance, "frozen_gain": gain, "ota_offset": offset[1],
            "ota_offset_sum": offset[2], "sheet_kohm": sheet}


def equalized_parameters(text):
    """The equalized product over the frozen one, and the switched core's resistance between the summing nodes."""
    values = checked_values(text)
    frozen, equalized, apart, volts = measure.require(
        values, "core_frozen_idiff", "core_equalized_idiff", "core_apart_idiff", "core_apart_v")
    factor = equalized / frozen
    if not 0.5 < factor < 1.05:
        raise measure.MeasureError(f"the equalized factor came out as {factor:.4g}, outside 0.5 to 1.05")
    return {"equalized_factor": factor,
            "equalized_resistance": positive_resistance(volts / (apart - equalized), "the switched core's output")}


def loaded_parameters(text, averager, test_current):
    """The OTA's gain with the refresh capacitors and choppers clocked, less the averager's own offsets, and the gate
    chopper's R_g = V_sum / I_gate, from four periods at the full-scale current.

    The output leaves its phase-0 operating point with R_f C_f (80 us) once the gate chopper loads the summing nodes,
    so it is taken as the level that each period's currents settle it to, V_sum + R_f (I_test + I_gate)."""
    checked_values(text)
    periods = rows(text, "loaded", "period", 2)
    if len(periods) != 4:
        raise measure.MeasureError(f"expected four periods of the loaded averager, found {len(periods)}")
    vsum, igate = periods.T
    vout = vsum + averager["feedback_resistance"] * (test_current + igate)
    if np.ptp(vout) > SETTLED * abs(vout.mean()):
        raise measure.MeasureError("the loaded averager's settled output still moves, so its gain is not a settled one")
    gain = -(vout.mean() - averager["ota_offset"]) / (vsum.mean() - averager["ota_offset_sum"])
    if not gain > 10:
        raise measure.MeasureError(f"the OTA's gain with the refresh capacitors came out as {gain:.4g}")
    gate = positive_resistance(vsum.mean() / igate.mean(), "the gate chopper's")
    return {"effective_gain": gain, "gate_resistance": gate}


def chopped_draws(text):
    """V_sum and the gate chopper's current I_gate of one draw, averaged over one period at zero test current, and
    how far vcm started from mid-supply."""
    checked_values(text)
    draw = rows(text, "remainder", "draw", 3)
    if len(draw) != 1:
        raise measure.MeasureError(f"expected one remainder line, found {len(draw)}")
    return draw[0]


def noise_parameters(text, transimpedance):
    """The phase-0 output noise density at 1 Hz, referred to the summing nodes as a current, and the exponent of
    its power law."""
    values = checked_values(text)
    spectrum = rows(text, "density", "spectrum", 2)
    density, exponent = fit_power_law(spectrum[:, 0], spectrum[:, 1])
    simulated = measure.require(values, "noise_simulated_v")[0]
    return {"noise_current": density**0.5 / transimpedance, "noise_exponent": exponent, "noise_simulated": simulated}


def build_channel(run, celsius):
    core = core_parameters(run.deck("model_core.sp"), celsius)
    level = [f".param itest={core['full_scale_current']:.6e}"]
    averager = averager_parameters(run.deck("model_averager.sp", after=level))
    loaded = loaded_parameters(run.deck("model_loaded.sp", after=level), averager, core["full_scale_current"])
    equalized = equalized_parameters(run.deck("model_equalized.sp"))
    remainders, currents = mismatch_draws(run)
    remainder_sigma, injection_sigma, correlation = remainder_statistics(
        remainders, currents, loaded["gate_resistance"])

    partial = Channel(celsius=celsius, tail_current=core["tail_current"], slope_x=core["slope_x"],
                      slope_y=core["slope_y"], core_offset=core["core_offset"],
                      equalized_factor=equalized["equalized_factor"],
                      feedback_resistance=averager["feedback_resistance"], frozen_gain=averager["frozen_gain"],
                      effective_gain=loaded["effective_gain"], ota_offset=averager["ota_offset"],
                      frozen_resistance=core["frozen_resistance"],
                      equalized_resistance=equalized["equalized_resistance"], ota_offset_sigma=remainder_sigma,
                      noise_current=0.0, noise_exponent=1.0, gate_resistance=loaded["gate_resistance"],
                      injection_sigma=injection_sigma, injection_correlation=correlation)
    noise = noise_parameters(run.deck("model_noise.sp"), partial.frozen_transimpedance())
    channel = replace(partial, noise_current=noise["noise_current"], noise_exponent=noise["noise_exponent"])
    return channel, {"core": core, "averager": averager, "noise": noise}


def mismatch_draws(run):
    """The chopped remainder and gate current of every draw. An operating point with vcm far from mid-supply is a
    false one of the xhigh_po bodies, from which the transient can also stop on a short time step (seed 22 at
    fast_hot). Such a draw is solved again by source stepping alone, as in model_averager.sp."""
    draws = []
    for seed in MISMATCH_SEEDS:
        mismatch = {"before": [f".option seed={seed}"], "after": [".param MC_MM_SWITCH=1"]}
        try:
            draw = chopped_draws(run.deck("model_chopped.sp", name=f"model_chopped_{seed}.sp", **mismatch))
        except measure.MeasureError:
            draw = None
        if draw is None or abs(draw[2]) > FALSE_COMMON_MODE:
            mismatch["after"].append(".option gminsteps=0")
            draw = chopped_draws(run.deck("model_chopped.sp", name=f"model_chopped_{seed}_stepped.sp", **mismatch))
        if abs(draw[2]) > FALSE_COMMON_MODE:
            raise measure.MeasureError(f"draw {seed} starts from a false operating point, vcm {draw[2]:.3g} V off")
        draws.append(draw[:2])
    return np.array(draws).T


def figures(channel, details):
    core, averager, noise = details["core"], details["averager"], details["noise"]
    amplitude = core["amplitude"]
    full_scale = channel.full_scale(amplitude)
    return {
        "full_scale_v": full_scale,
        "full_scale_frozen_v": channel.frozen_full_scale(amplitude),
        "offset_3sigma_pct": 3 * channel.offset_sigma() / full_scale * 100,
        "noise_pct": channel.noise_rms() / full_scale * 100,
        "noise_uv": channel.noise_rms() * 1e6,
        "noise_simulated_uv": noise["noise_simulated"] * 1e6,
        "tanh_misfit_pct": core["misfit"] * 100,
        "rf_sheet_kohm": averager["sheet_kohm"],
        "remainder_gain": channel.remainder_gain(),
        "mismatch_samples": len(MISMATCH_SEEDS),
    } | parameter_figures(channel)


def swing(text):
    """The output at 1% compression, from the averager's points under a rising test current."""
    checked_values(text)
    points = rows(text, "swing", "point")
    return clipping_onset(points[:, 0], points[:, 1])


def main(environment, records=False):
    run = Run(environment)
    celsius = measure.corner_temperature()
    channel, details = build_channel(run, celsius)
    results = figures(channel, details)
    if records:
        text = run.deck("model_swing.sp", after=[f".param rftest={channel.feedback_resistance:.6e}"])
        results["clip_onset_v"] = swing(text)

    text = run.deck("linearity.sp")
    values = checked_values(text)
    transistors = measure.full_scale_frozen(values)
    results["model_error_pct"] = sweep_error_pct(channel, measure.checked_sweeps(text), transistors)
    results["transistor_full_scale_frozen_v"] = transistors
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    try:
        if arguments not in ([], ["--records"]):
            raise measure.MeasureError("usage: model_bench.py [--records], with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set")
        main(os.environ, records=arguments == ["--records"])
    except (measure.MeasureError, ModelError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model: {error}")
