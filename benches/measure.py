#!/usr/bin/env python3
"""Figures of the channel's benches, from the values and files that each deck leaves in its run folder."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

CM_LIMIT_V = 0.020
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
NOT_A_NUMBER_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:nan|inf(?:inity)?))\s*$", re.IGNORECASE)
QUADRANTS = {"pp": +1, "pn": -1, "np": -1, "nn": +1}
PERIOD_S = 10e-6
WAKE_BAND = 0.01
WAKE_DRIFT = 0.001
WAKE_SETTLED_SPAN_S = 200e-6


class MeasureError(Exception):
    pass


def read_values(text):
    """Every 'name = number' line of a log; a name given twice keeps its last value. A value printed as nan or inf is
    kept as such, so that a check on that name fails rather than finding no line."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line) or NOT_A_NUMBER_LINE.match(line)
        if match:
            values[match[1].lower()] = float(match[2])
    return values


def require(values, *names):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"the run printed no {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise MeasureError(f"the run printed a value that is not a number for {', '.join(bad)}")
    return [values[name] for name in names]


def tagged_rows(text, tag, numbers=4):
    """(NAME, [numbers]) for every line 'TAG NAME N1 ... Nk' of a log, k being numbers."""
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            row = [float(word) for word in words[2:]]
        except ValueError:
            raise MeasureError(f"garbled {tag} line: {line.strip()}") from None
        if len(words) != numbers + 2 or not all(map(math.isfinite, row)):
            raise MeasureError(f"garbled {tag} line: {line.strip()}")
        yield words[1], row


def read_sweeps(text):
    """Lines 'sweep NAME INPUT OUTPUT CMOUT CMSUM' of a log, as {NAME: rows}."""
    sweeps = {}
    for name, row in tagged_rows(text, "sweep"):
        sweeps.setdefault(name, []).append(row)
    return {name: np.array(rows) for name, rows in sweeps.items()}


def read_periods(text):
    """Lines 'period K VOUT VSUM FIRST LAST' of a log: each period's mean output and summing-node voltages, and the
    output at its two ends."""
    return np.array([row for _, row in tagged_rows(text, "period")]).reshape(-1, 4)


def effective_gain(periods, period_s=PERIOD_S):
    """-VOUT/VSUM of the OTA from period averages, fitted with the output's slope and an offset, since the summing
    node also carries the current that charges the output while it settles."""
    periods = np.asarray(periods, float)
    if periods.ndim != 2 or periods.shape[1] != 4 or len(periods) < 6:
        raise MeasureError("the effective gain needs six or more periods")
    vout, vsum, first, last = periods.T
    terms = np.column_stack([vout, (last - first) / period_s, np.ones(len(vout))])
    if np.linalg.matrix_rank(terms) < 3:
        raise MeasureError("the periods do not move the output enough to fit the gain")
    slope = np.linalg.lstsq(terms, vsum, rcond=None)[0][0]
    if slope >= 0:
        raise MeasureError("the summing node follows the output with the wrong sign, so the loop is not closed")
    return -1 / slope


def best_line_error(x, y):
    """Largest distance of y from its least-squares straight line in x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) != len(y) or len(x) < 3 or np.ptp(x) == 0:
        raise MeasureError("a best line needs three or more points over a range of x")
    slope, intercept = np.polyfit(x, y, 1)
    return float(np.max(np.abs(y - (slope * x + intercept))))


def check_common_modes(values):
    """Every printed common-mode deviation (cmdev_*) within 20 mV of vcm, or no figure is printed."""
    for name in sorted(name for name in values if name.startswith("cmdev_")):
        error = require(values, name)[0]
        if abs(error) > CM_LIMIT_V:
            raise MeasureError(f"{name} is {1000 * error:+.1f} mV from vcm (limit 20 mV), so the operating point is not the design's")


def output_referred(values, tag, feedback_ohms):
    """Equalized differential output: R_f times the current into the summing nodes, from the core and from the gate
    chopper, plus the summing-node differential voltage."""
    core, chopper, voltage = require(values, f"isum_{tag}", f"igate_{tag}", f"vsum_{tag}")
    return feedback_ohms * (core + chopper) + voltage


def ripple(values, name, full_scale):
    """Peak-to-peak output over one settled period, in mV and in % of full scale."""
    peak_to_peak = require(values, name)[0]
    if peak_to_peak < 0:
        raise MeasureError(f"{name} is negative, so it is not a peak-to-peak value")
    return peak_to_peak * 1000, peak_to_peak / positive(full_scale) * 100


def feedback_resistance(values):
    """R_f at the run's corner, from the bench's copy of it."""
    resistance = require(values, "rf_ohms")[0]
    if not 1e6 < resistance < 1e8:
        raise MeasureError(f"R_f came out as {resistance:.4g} ohm, outside 1 to 100 Mohm")
    return resistance


def positive(full_scale):
    """Full scale as measured, or an error where the channel gave none or the wrong sign."""
    if full_scale <= 0:
        raise MeasureError(f"full scale {full_scale:.4g} V is not positive, so the channel does not multiply")
    return full_scale


def quadrant_error_pct(outputs, full_scale):
    """Largest departure of the four quadrants' magnitudes from full scale, in % of full scale."""
    if set(outputs) != set(QUADRANTS):
        raise MeasureError(f"quadrants {sorted(outputs)} are not pp pn np nn")
    positive(full_scale)
    return max(abs(QUADRANTS[name] * value - full_scale) for name, value in outputs.items()) / full_scale * 100


def function(values, text):
    resistance = feedback_resistance(values)
    outputs = {name: output_referred(values, name, resistance) for name in QUADRANTS}
    full_scale = outputs["pp"]
    current = require(values, "supply_current_a")[0]
    frozen = require(values, "ota_frozen_gain")[0]
    if frozen <= 0:
        raise MeasureError(f"the frozen OTA gain came out as {frozen:.4g}, so the operating point is not the design's")
    gain = effective_gain(read_periods(text))
    kick_out, kick_sum = require(values, "p2_kick_out_v", "p2_kick_sum_v")
    ripple_mv, ripple_pct = ripple(values, "ripple_full", full_scale)
    return {"full_scale_v": full_scale, "quadrant_error_pct": quadrant_error_pct(outputs, full_scale),
            "supply_current_ua": current * 1e6, "rf_mohm": resistance / 1e6,
            "ota_effective_gain": gain, "ota_gain_ratio": gain / frozen,
            "p2_kick_out_mv": kick_out * 1000, "p2_kick_sum_mv": kick_sum * 1000,
            "p2_kick_out_pct": kick_out / positive(full_scale) * 100, "p2_kick_sum_pct": kick_sum / full_scale * 100,
            "ripple_full_mv": ripple_mv, "ripple_full_pct": ripple_pct}


def silicon_resistance_factor(sheet_kohm, celsius):
    """R_f on silicon over R_f in ngspice, which drops the temperature coefficients of res_xhigh_po
    (the kit's tc1 = -1.47e-3 - 5e-7 rs and tc2 = 2.7e-6, about 25 C, with rs in ohm a square)."""
    if not 1 < sheet_kohm < 4:
        raise MeasureError(f"sheet resistance {sheet_kohm:.4g} kohm is outside 1 to 4 kohm, so it is not xhigh_po's")
    rise = celsius - 25
    return 1 + (-1.47e-3 - 5e-7 * sheet_kohm * 1000) * rise + 2.7e-6 * rise**2


def equalized_full_scale(values, resistance):
    """Full scale with equalization running: the output at +10/+10 mV less that at zero input, each from the
    summing-node currents and voltage of the offset deck's windows."""
    return positive(output_referred(values, "full", resistance) - output_referred(values, "zero", resistance))


def offset_pct(values, resistance):
    full_scale = equalized_full_scale(values, resistance)
    return output_referred(values, "zero", resistance) / full_scale * 100, full_scale


def output_common_mode(values):
    """Output common mode from vcm in mV, the middle of its lowest and highest values over the bench's windows."""
    low, high = require(values, "cmdev_out_min", "cmdev_out_max")
    if low > high:
        raise MeasureError(f"cmdev_out_min {low:.4g} V is above cmdev_out_max {high:.4g} V")
    return (low + high) / 2 * 1000


def offset(values, celsius):
    resistance = feedback_resistance(values)
    simulated, full_scale = offset_pct(values, resistance)
    factor = silicon_resistance_factor(require(values, "rf_sheet_kohm")[0], celsius)
    silicon, silicon_full_scale = offset_pct(values, resistance * factor)
    remainder, chopper = require(values, "vsum_zero", "igate_zero")
    ripple_mv, ripple_pct = ripple(values, "ripple_zero", full_scale)
    return {"offset_pct": simulated, "ota_remainder_pct": remainder / full_scale * 100,
            "chopper_current_pct": resistance * chopper / full_scale * 100, "full_scale_v": full_scale,
            "offset_silicon_pct": silicon, "full_scale_silicon_v": silicon_full_scale,
            "ripple_zero_mv": ripple_mv, "ripple_zero_pct": ripple_pct, "cm_out_mv": output_common_mode(values)}


def read_wake(text):
    """Lines 'wake K START END VOUT' of a log: the output's average over each period after pd falls, in time order."""
    rows = np.array([row for _, row in tagged_rows(text, "wake", numbers=3)]).reshape(-1, 3)
    if len(rows) < 2:
        raise MeasureError("the run printed fewer than two wake periods")
    starts, ends = rows[:, 0], rows[:, 1]
    if np.any(ends <= starts) or np.any(np.abs(starts[1:] - ends[:-1]) > 1e-9):
        raise MeasureError("the wake periods do not follow one another without a gap")
    return rows


def wake_time(rows, pd_fall_s, band=WAKE_BAND, drift=WAKE_DRIFT, settled_span_s=WAKE_SETTLED_SPAN_S):
    """Time from pd's fall to the end of the last period whose average output lies farther than band times the
    settled value from it, and the settled value, which is the last period's average. The output must move by less
    than drift times the settled value over the last settled_span_s, or the run was too short to give it."""
    starts, ends, outputs = np.asarray(rows, float).T
    settled = positive(outputs[-1])
    late = outputs[ends >= ends[-1] - settled_span_s - 1e-12]
    if ends[-1] - starts[0] < settled_span_s or np.ptp(late) > drift * settled:
        raise MeasureError(f"the output moved by {np.ptp(late) * 1000:.3g} mV over the last "
                           f"{settled_span_s * 1e6:.0f} us, so it had not settled by the end of the run")
    outside = np.flatnonzero(np.abs(outputs - settled) > band * settled)
    if len(outside) == 0:
        raise MeasureError("no period lies outside the settled band, so the run shows no wake-up")
    if starts[0] < pd_fall_s - 1e-9:
        raise MeasureError("the wake periods start before pd falls")
    return ends[outside[-1]] - pd_fall_s, settled


def wakeup(values, text, celsius):
    """Wake-up time as simulated, and scaled by silicon's R_f over ngspice's. Most of the wake-up is the output
    settling with R_f C_f once the bias is up, and scaling all of it errs long where R_f rises on silicon (cold)."""
    fall = require(values, "pd_fall_s")[0]
    seconds, settled = wake_time(read_wake(text), fall)
    factor = silicon_resistance_factor(require(values, "rf_sheet_kohm")[0], celsius)
    return {"wakeup_us": seconds * 1e6, "wakeup_silicon_us": seconds * factor * 1e6,
            "wake_full_scale_v": settled}


def testmode(values):
    resistance = feedback_resistance(values)
    frozen = require(values, *(f"frozen{phase}_vout" for phase in range(4)))
    equalized = output_referred(values, "zero", resistance)
    full_scale = full_scale_frozen(values)
    return {"testmode_error_pct": (sum(frozen) / 4 - equalized) / full_scale * 100,
            "raw_offset_pct": frozen[0] / full_scale * 100}


def sine(values):
    """Mean of the squared sine against half the dc full scale, which a true square gives."""
    resistance = feedback_resistance(values)
    full_scale = positive(output_referred(values, "full", resistance))
    mean = output_referred(values, "sine", resistance)
    ripple = require(values, "ripple_pp")[0]
    return {"sine_mean_error_pct": (2 * mean / full_scale - 1) * 100, "sine_ripple_pct": ripple / full_scale * 100}


def checked_sweeps(text):
    """The linearity deck's four sweeps of 11 points, each point's common modes within 20 mV of vcm."""
    sweeps = read_sweeps(text)
    if len(sweeps) != 4 or any(len(rows) != 11 for rows in sweeps.values()):
        raise MeasureError(f"expected four sweeps of 11 points, found {[len(rows) for rows in sweeps.values()]}")
    for name, rows in sweeps.items():
        worst = np.max(np.abs(rows[:, 2:]))
        if worst > CM_LIMIT_V:
            raise MeasureError(f"sweep {name} has a common mode {1000 * worst:.1f} mV from vcm (limit 20 mV)")
    return sweeps


def linearity(values, text):
    full_scale = full_scale_frozen(values)
    sweeps = checked_sweeps(text)
    worst = max(best_line_error(rows[:, 0], rows[:, 1]) for rows in sweeps.values())
    return {"nonlinearity_pct": worst / full_scale * 100}


def full_scale_frozen(values):
    """Full scale from the phase-0 operating points at +10/+10 mV and at zero input."""
    return positive(require(values, "op_vout")[0] - require(values, "op_zero_vout")[0])


BOLTZMANN = 1.380649e-23
NOISE_BAND_HZ = 99.0


def read_raw_totals(path):
    """{name: value} of an ngspice ASCII raw file with one point, such as the integrated noise of a .noise run."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    head, separator, body = text.partition("Values:\n")
    names = re.findall(r"^\s*\d+\s+v\((\S+)\)\s+\S+\s*$", head, re.M)
    count = re.search(r"No\. Variables:\s*(\d+)", head)
    try:
        numbers = [float(word) for word in body.split()[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a value that is not a number") from None
    if not separator or not count or len(names) != int(count[1]) or len(numbers) != len(names):
        raise MeasureError(f"{path}: not an ASCII raw file of one point")
    return dict(zip(names, numbers))


def resistor_noise(resistance, celsius):
    """Thermal noise of the two R_f at the differential output. The kit's poly resistors make no noise in ngspice's
    .noise, so it is added here; resistors on the low-impedance outputs and bias nodes are left out."""
    return math.sqrt(2 * 4 * BOLTZMANN * (celsius + 273.15) * resistance * NOISE_BAND_HZ)


def noise(values, folder, celsius):
    simulated = require(values, "noise_v")[0]
    if simulated <= 0:
        raise MeasureError(f"integrated noise {simulated:.4g} V is not positive, so .noise found no source")
    totals = read_raw_totals(Path(folder) / "noise_totals.raw")
    generators = {name: value for name, value in totals.items()
                  if name.startswith("onoise_total.") and not name.rsplit(".", 1)[-1].startswith("msky130_")}
    if not generators or abs(sum(value**2 for value in generators.values()) / simulated**2 - 1) > 0.01:
        raise MeasureError("the generators' shares do not add up to the integrated noise")
    flicker = sum(value**2 for name, value in generators.items() if ".xcore." in name and name.endswith(".1overf"))
    if flicker <= 0:
        raise MeasureError("no 1/f noise was found in the core, so the generators' names are not the design's")
    resistance = feedback_resistance(values)
    resistors = resistor_noise(resistance, celsius)
    full_scale = equalized_full_scale(values, resistance)
    total = math.sqrt(simulated**2 + resistors**2)
    equalized = math.sqrt(simulated**2 - flicker + resistors**2)
    return {"noise_pct": total / full_scale * 100, "noise_uv": total * 1e6, "resistor_noise_uv": resistors * 1e6,
            "noise_equalized_pct": equalized / full_scale * 100, "full_scale_v": full_scale}


def worst(values):
    """The value farthest from zero, with its sign."""
    return max(values, key=abs)


def step_response(values):
    """Overshoot of the output common mode after a common-mode current step: the largest swing past the final value,
    in percent of the largest departure from it. A loop that holds the common mode at DC departs upward and swings back
    below the final value (peak, then trough). One whose DC path leaves a finite gain departs from the base below the
    final value and may swing above it (low, then crest)."""
    base, final, peak, trough, low, crest = require(
        values, "step_base", "step_final", "step_peak", "step_trough", "step_low", "step_crest")
    above, below = peak - final, final - low
    if max(above, below) <= 0:
        raise MeasureError("the common-mode step moved the output common mode nowhere")
    swing, departure = (final - trough, above) if above >= below else (crest - final, below)
    return {"cmfb_overshoot_pct": max(0.0, swing) / departure * 100,
            "cm_step_peak_mv": (peak - base) * 1000, "cm_step_final_mv": (final - base) * 1000}


def startup(values):
    deviations = require(values, "started_out", "started_sum", "stopped_out", "stopped_sum")
    return {"cm_error_mv": worst(deviations) * 1000} | step_response(values)


POWERDOWN_RAILS = {"ibias": "vss", "iref": "vdd", "cascbias": "vss", "pcascbias": "vdd", "loadbias": "vdd",
                   "vxcm": "vss", "vycm": "vss", "vcm": "vss", "cmctl": "vss", "outp": "vss", "outn": "vss",
                   "sum_p": "vss", "sum_n": "vss"}


def powerdown(values):
    """Supply current in power-down in nA, and the largest distance in mV of a bias node on a block's port from the
    rail that power-down holds it at."""
    current, supply = require(values, "supply_current_a", "supply_v")
    if supply <= 0:
        raise MeasureError(f"the supply came out at {supply:.4g} V")
    if current < 0:
        raise MeasureError(f"the supply current came out at {current:.4g} A, flowing into the supply")
    levels = require(values, *(f"level_{node}" for node in POWERDOWN_RAILS))
    rails = [supply if rail == "vdd" else 0.0 for rail in POWERDOWN_RAILS.values()]
    worst = max(abs(level - rail) for level, rail in zip(levels, rails))
    return {"supply_current_na": current * 1e9, "level_error_mv": worst * 1000}


def processor_seconds(path):
    """User plus system seconds from a file that /usr/bin/time -f 'cpu_seconds = %U + %S' wrote, or None."""
    path = Path(path)
    match = re.search(rf"cpu_seconds = ({NUMBER}) \+ ({NUMBER})", path.read_text()) if path.is_file() else None
    return float(match[1]) + float(match[2]) if match else None


def corner_temperature():
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_TEMP does not give the corner's temperature") from None


def main(arguments):
    if len(arguments) not in (1, 2):
        raise MeasureError("usage: measure.py BENCH [FOLDER], where FOLDER defaults to $SIGNOFF_DIR")
    bench = arguments[0]
    folder = Path(arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"no run.log in {folder}")
    text = log.read_text(errors="replace")
    values = read_values(text)
    if bench not in ("startup", "powerdown"):
        if not any(name.startswith("cmdev_") for name in values):
            raise MeasureError("the run printed no common-mode check (cmdev_*)")
        check_common_modes(values)
    figures = {
        "function": lambda: function(values, text),
        "offset": lambda: offset(values, corner_temperature()),
        "testmode": lambda: testmode(values),
        "linearity": lambda: linearity(values, text),
        "noise": lambda: noise(values, folder, corner_temperature()),
        "sine": lambda: sine(values),
        "startup": lambda: startup(values),
        "cmstep": lambda: step_response(values),
        "wakeup": lambda: wakeup(values, text, corner_temperature()),
        "powerdown": lambda: powerdown(values),
    }
    if bench not in figures:
        raise MeasureError(f"no figures for bench {bench}")
    for name, value in figures[bench]().items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"measure: {error}")
