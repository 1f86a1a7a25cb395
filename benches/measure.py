#!/usr/bin/env python3
"""Figures of the channel's benches, from the values and vectors that each deck leaves in its run folder.

Usage: measure.py BENCH [FOLDER]    FOLDER defaults to $SIGNOFF_DIR
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

CM_LIMIT_V = 0.020
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
QUADRANTS = {"pp": +1, "pn": -1, "np": -1, "nn": +1}


class MeasureError(Exception):
    pass


def read_values(text):
    """Every 'name = number' line of a log; a name given twice keeps its last value."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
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


def read_sweep(path):
    """Columns of an ngspice wrdata file with a header line: the swept input and the differential output."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 3 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: fewer than three points or a value that is not a number")
    return data[:, 0], data[:, 1]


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
    """Equalized differential output: summing-node current times R_f plus the summing-node differential voltage."""
    current, voltage = require(values, f"isum_{tag}", f"vsum_{tag}")
    return feedback_ohms * current + voltage


def feedback_resistance(values):
    """R_f from the frozen full-scale operating point, where C_f carries no current."""
    output, summing, current = require(values, "op_vout", "op_vsum", "op_isum")
    if abs(current) < 1e-9:
        raise MeasureError(f"the full-scale operating point drew only {current:.3g} A, too little to give R_f")
    resistance = (output - summing) / current
    if not 1e6 < resistance < 1e8:
        raise MeasureError(f"R_f came out as {resistance:.4g} ohm, outside 1 to 100 Mohm")
    return resistance


def quadrant_error_pct(outputs, full_scale):
    """Largest departure of the four quadrants' magnitudes from full scale, in % of full scale."""
    if set(outputs) != set(QUADRANTS):
        raise MeasureError(f"quadrants {sorted(outputs)} are not pp pn np nn")
    if full_scale <= 0:
        raise MeasureError(f"full scale {full_scale:.4g} V is not positive, so the channel does not multiply")
    return max(abs(QUADRANTS[name] * value - full_scale) for name, value in outputs.items()) / full_scale * 100


def function(values):
    resistance = feedback_resistance(values)
    outputs = {name: output_referred(values, name, resistance) for name in QUADRANTS}
    full_scale = outputs["pp"]
    current = require(values, "supply_current_a")[0]
    return {"full_scale_v": full_scale, "quadrant_error_pct": quadrant_error_pct(outputs, full_scale),
            "supply_current_ua": current * 1e6, "rf_mohm": resistance / 1e6}


def offset(values):
    resistance = feedback_resistance(values)
    zero = output_referred(values, "zero", resistance)
    full_scale = output_referred(values, "full", resistance) - zero
    if full_scale <= 0:
        raise MeasureError(f"full scale {full_scale:.4g} V is not positive")
    static = require(values, "vsum_zero")[0]
    return {"offset_pct": zero / full_scale * 100, "ota_static_pct": static / full_scale * 100,
            "full_scale_v": full_scale}


def testmode(values):
    resistance = feedback_resistance(values)
    frozen = require(values, *(f"frozen{phase}_vout" for phase in range(4)))
    equalized = output_referred(values, "zero", resistance)
    full_scale = full_scale_frozen(values)
    return {"testmode_error_pct": (sum(frozen) / 4 - equalized) / full_scale * 100}


def linearity(values, folder):
    full_scale = full_scale_frozen(values)
    sweeps = sorted(Path(folder).glob("sweep_*.dat"))
    if len(sweeps) != 4:
        raise MeasureError(f"expected four sweeps in {folder}, found {len(sweeps)}")
    worst = max(best_line_error(*read_sweep(path)) for path in sweeps)
    return {"nonlinearity_pct": worst / full_scale * 100}


def full_scale_frozen(values):
    """Full scale from the phase-0 operating points at +10/+10 mV and at zero input."""
    full_scale = require(values, "op_vout")[0] - require(values, "op_zero_vout")[0]
    if full_scale <= 0:
        raise MeasureError(f"full scale {full_scale:.4g} V is not positive")
    return full_scale


def noise(values):
    rms = require(values, "noise_v")[0]
    if rms <= 0:
        raise MeasureError(f"integrated noise {rms:.4g} V is not positive, so .noise found no source")
    return {"noise_pct": rms / full_scale_frozen(values) * 100, "noise_uv": rms * 1e6}


def main(arguments):
    if len(arguments) not in (1, 2):
        raise MeasureError(__doc__.strip())
    bench = arguments[0]
    folder = Path(arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"no run.log in {folder}")
    values = read_values(log.read_text(errors="replace"))
    if not any(name.startswith("cmdev_") for name in values):
        raise MeasureError("the run printed no common-mode check (cmdev_*)")
    check_common_modes(values)
    figures = {
        "function": lambda: function(values),
        "offset": lambda: offset(values),
        "testmode": lambda: testmode(values),
        "linearity": lambda: linearity(values, folder),
        "noise": lambda: noise(values),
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
