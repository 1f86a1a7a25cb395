"""The detector channel in equations: the Gilbert cell's tanh product into the averager's transimpedance, with offset
and noise. Every parameter comes from a block simulation at the corner (benches/model_bench.py)."""

import math
from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
NOISE_BAND_HZ = (1.0, 100.0)
FIT_ITERATIONS = 50


class ModelError(Exception):
    pass


def kelvin(celsius):
    return celsius + 273.15


def thermal_voltage(celsius):
    return BOLTZMANN * kelvin(celsius) / ELEMENTARY_CHARGE


def transimpedance(resistance, gain):
    """R_f around an OTA of finite gain A."""
    return resistance * gain / (1 + gain)


def gilbert_current(tail_current, slope_x, slope_y, celsius, vx, vy):
    """I_T tanh(v_x / 2 n_x U_T) tanh(v_y / 2 n_y U_T)."""
    ut = thermal_voltage(celsius)
    return tail_current * np.tanh(np.asarray(vx) / (2 * slope_x * ut)) * np.tanh(np.asarray(vy) / (2 * slope_y * ut))


@dataclass(frozen=True)
class Channel:
    celsius: float
    tail_current: float  # I_T, A
    slope_x: float  # n_x of the X pair
    slope_y: float  # n_y of the Y quad
    core_offset: float  # core current at zero input in phase 0, A
    equalized_factor: float  # equalized product over the frozen one
    feedback_resistance: float  # R_f, ohm
    frozen_gain: float  # OTA gain in phase 0
    effective_gain: float  # OTA gain with the refresh capacitors clocked
    ota_offset: float  # averager's own output offset, V
    frozen_resistance: float  # core's differential resistance at the summing nodes, phase 0, ohm
    equalized_resistance: float  # the same with the output matrix switching, ohm
    ota_offset_sigma: float  # sigma of the chopped OTA's remainder at the summing nodes over mismatch, V
    noise_current: float  # current noise density at the summing nodes at 1 Hz, A/sqrt(Hz)
    noise_exponent: float  # the power density falls as f^-exponent
    gate_resistance: float = math.inf  # gate chopper's V_sum over its differential current, ohm
    injection_sigma: float = 0.0  # sigma of the gate chopper's current beyond the remainder's, A
    injection_correlation: float = 0.0  # correlation of that current with the remainder over the draws

    def core_current(self, vx, vy):
        return gilbert_current(self.tail_current, self.slope_x, self.slope_y, self.celsius, vx, vy)

    def frozen_transimpedance(self):
        return transimpedance(self.feedback_resistance, self.frozen_gain)

    def equalized_transimpedance(self):
        """R_f around the clocked OTA, whose input also sees the gate chopper's R_g."""
        loading = self.feedback_resistance / self.gate_resistance
        return transimpedance(self.feedback_resistance, self.effective_gain / (1 + loading))

    def noise_gain(self, resistance):
        """The OTA's input offset reaches the output through 1 + R_f / R_out of the core."""
        return 1 + self.feedback_resistance / resistance

    def remainder_gain(self):
        """1 + R_f / R_g + R_f / R_e, from the chopped remainder at the summing nodes to the output."""
        return self.noise_gain(self.equalized_resistance) + self.feedback_resistance / self.gate_resistance

    def frozen_output(self, vx, vy):
        current = self.core_current(vx, vy) + self.core_offset
        return self.frozen_transimpedance() * current + self.ota_offset * self.noise_gain(self.frozen_resistance)

    def equalized_output(self, vx, vy):
        current = self.equalized_factor * self.core_current(vx, vy)
        return self.equalized_transimpedance() * current + self.ota_offset * self.noise_gain(self.equalized_resistance)

    def full_scale(self, amplitude=0.01):
        return self.equalized_output(amplitude, amplitude) - self.equalized_output(0.0, 0.0)

    def frozen_full_scale(self, amplitude=0.01):
        return self.frozen_output(amplitude, amplitude) - self.frozen_output(0.0, 0.0)

    def offset_sigma(self):
        """The remainder V_r through 1 + R_f / R_g + R_f / R_e, and R_f times the gate chopper's own current."""
        remainder = self.ota_offset_sigma * self.remainder_gain()
        injection = self.injection_sigma * self.feedback_resistance
        variance = remainder**2 + injection**2 + 2 * self.injection_correlation * remainder * injection
        return math.sqrt(max(variance, 0.0))

    def noise_rms(self, band=NOISE_BAND_HZ):
        """Frozen-phase output noise over the band: the core's and OTA's current noise through the transimpedance,
        and the thermal noise of both R_f, which the kit's poly resistors do not make in ngspice."""
        low, high = band
        exponent = 1 - self.noise_exponent
        if abs(exponent) < 1e-9:
            current = self.noise_current**2 * math.log(high / low)
        else:
            current = self.noise_current**2 * (high**exponent - low**exponent) / exponent
        resistors = 2 * 4 * BOLTZMANN * kelvin(self.celsius) * self.feedback_resistance * (high - low)
        return math.sqrt(self.frozen_transimpedance() ** 2 * current + resistors)

    def with_resistance_factor(self, factor):
        """The channel with R_f scaled, for the kit's temperature coefficient that ngspice drops."""
        return replace(self, feedback_resistance=self.feedback_resistance * factor)


def fit_slope_factors(vx, vy, current, tail_current, celsius, start=1.5):
    """n_x and n_y that fit I_T tanh(v_x / 2 n_x U_T) tanh(v_y / 2 n_y U_T) to the core's current, by Gauss-Newton in
    the reciprocal slopes g = 1 / 2 n U_T."""
    vx, vy, current = (np.asarray(values, float) for values in (vx, vy, current))
    if not (len(vx) == len(vy) == len(current)) or len(current) < 4:
        raise ModelError("the slope factors need four or more points")
    both = (vx != 0) & (vy != 0)
    if len(set(np.abs(vx[both]))) < 2 or len(set(np.abs(vy[both]))) < 2:
        raise ModelError("the points need two nonzero levels of each input against the other, to part n_x from n_y")
    if tail_current <= 0:
        raise ModelError(f"tail current {tail_current:.4g} A is not positive")
    ut = thermal_voltage(celsius)
    gains = np.full(2, 1 / (2 * start * ut))
    for _ in range(FIT_ITERATIONS):
        tx, ty = np.tanh(gains[0] * vx), np.tanh(gains[1] * vy)
        residual = current - tail_current * tx * ty
        jacobian = tail_current * np.column_stack([vx * (1 - tx**2) * ty, tx * vy * (1 - ty**2)])
        step = np.linalg.lstsq(jacobian, residual, rcond=None)[0]
        gains = gains + step
        if np.all(np.abs(step) < 1e-10 * np.abs(gains)):
            break
    else:
        raise ModelError("the slope factors did not converge")
    if np.any(gains <= 0):
        raise ModelError("the core's current has the wrong sign for a product of the inputs")
    slope_x, slope_y = 1 / (2 * gains * ut)
    if not (0.8 < slope_x < 4 and 0.8 < slope_y < 4):
        raise ModelError(f"slope factors {slope_x:.3g} and {slope_y:.3g} are outside 0.8 to 4, so the core is not in weak inversion")
    model = gilbert_current(tail_current, slope_x, slope_y, celsius, vx, vy)
    worst = np.max(np.abs(current - model)) / np.max(np.abs(current))
    return slope_x, slope_y, worst


def fit_power_law(frequency, density):
    """S(1 Hz) and the exponent of S(f) = S(1 Hz) f^-exponent, fitted to a noise density in log-log."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 3 or len(frequency) != len(density):
        raise ModelError("a noise density needs three or more frequencies")
    if np.any(frequency <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("a noise density must be positive at positive frequencies")
    terms = np.column_stack([np.ones(len(frequency)), -np.log(frequency)])
    logarithm, exponent = np.linalg.lstsq(terms, np.log(density**2), rcond=None)[0]
    return math.exp(logarithm), exponent


def remainder_statistics(remainders, gate_currents, gate_resistance):
    """sigma of V_r, sigma of the gate chopper's current less V_r / R_g, and their correlation, over mismatch draws.
    With them offset_sigma gives exactly the sample sigma of V_r (1 + R_f / R_e) + R_f i_gate at any R_f and R_e."""
    remainders, gate_currents = np.asarray(remainders, float), np.asarray(gate_currents, float)
    if len(remainders) < 3 or len(remainders) != len(gate_currents):
        raise ModelError("the remainder needs three or more draws, each with its gate current")
    if not (np.all(np.isfinite(remainders)) and np.all(np.isfinite(gate_currents))):
        raise ModelError("a draw's remainder or gate current is not a number")
    if not gate_resistance > 0:
        raise ModelError(f"gate resistance {gate_resistance:.4g} ohm is not positive")
    injections = gate_currents - remainders / gate_resistance
    remainder_sigma, injection_sigma = np.std(remainders, ddof=1), np.std(injections, ddof=1)
    if remainder_sigma == 0:
        raise ModelError("every draw gave the same remainder, so the draws share one mismatch")
    correlation = np.corrcoef(remainders, injections)[0, 1] if injection_sigma > 0 else 0.0
    return float(remainder_sigma), float(injection_sigma), float(correlation)


def clipping_onset(intended, output, compression=0.01):
    """The output at which the stage falls short of its small-signal transimpedance by the compression (1%), by
    linear interpolation between the points of a rising test current."""
    intended, output = np.asarray(intended, float), np.asarray(output, float)
    if len(intended) < 3 or np.any(np.diff(intended) <= 0) or intended[0] <= 0:
        raise ModelError("a swing needs three or more rising intended outputs")
    shortfall = 1 - output / intended / (output[0] / intended[0])
    beyond = np.nonzero(shortfall > compression)[0]
    if len(beyond) == 0:
        raise ModelError(f"the output stage does not clip up to {output[-1]:.3g} V")
    last = beyond[0]
    if last == 0:
        raise ModelError("the output stage falls short at its first point")
    weight = (compression - shortfall[last - 1]) / (shortfall[last] - shortfall[last - 1])
    return output[last - 1] + weight * (output[last] - output[last - 1])


# printed parameters: name, field of Channel, scale from the field's SI unit
PARAMETERS = [
    ("tail_current_ua", "tail_current", 1e6),
    ("slope_factor_x", "slope_x", 1.0),
    ("slope_factor_y", "slope_y", 1.0),
    ("core_offset_pa", "core_offset", 1e12),
    ("equalized_factor", "equalized_factor", 1.0),
    ("rf_mohm", "feedback_resistance", 1e-6),
    ("ota_frozen_gain", "frozen_gain", 1.0),
    ("ota_effective_gain", "effective_gain", 1.0),
    ("ota_offset_uv", "ota_offset", 1e6),
    ("frozen_resistance_mohm", "frozen_resistance", 1e-6),
    ("equalized_resistance_mohm", "equalized_resistance", 1e-6),
    ("remainder_sigma_uv", "ota_offset_sigma", 1e6),
    ("noise_current_fa", "noise_current", 1e15),
    ("noise_exponent", "noise_exponent", 1.0),
    ("gate_resistance_mohm", "gate_resistance", 1e-6),
    ("injection_sigma_pa", "injection_sigma", 1e12),
    ("injection_correlation", "injection_correlation", 1.0),
]


def parameter_figures(channel):
    return {name: getattr(channel, field) * scale for name, field, scale in PARAMETERS}


def channel_from_figures(figures, celsius):
    """The channel whose parameters a model run printed."""
    missing = [name for name, _, _ in PARAMETERS if name not in figures]
    if missing:
        raise ModelError(f"the run printed no {', '.join(missing)}")
    return Channel(celsius=celsius, **{field: figures[name] / scale for name, field, scale in PARAMETERS})


SWEEP_NAME = {"x_at_1": ("x", 1), "x_at_-1": ("x", -1), "y_at_1": ("y", 1), "y_at_-1": ("y", -1)}


def sweep_inputs(name, inputs):
    """v_x and v_y of a linearity sweep: one input swept, the other at plus or minus the sweep's amplitude."""
    if name not in SWEEP_NAME:
        raise ModelError(f"no sweep is named {name}")
    swept, sign = SWEEP_NAME[name]
    inputs = np.asarray(inputs, float)
    fixed = np.full(len(inputs), sign * np.max(np.abs(inputs)))
    return (inputs, fixed) if swept == "x" else (fixed, inputs)


def sweep_error_pct(channel, sweeps, full_scale):
    """Largest difference between the model's frozen output and the transistors' over every sweep, in % of full
    scale."""
    if set(sweeps) != set(SWEEP_NAME):
        raise ModelError(f"sweeps {sorted(sweeps)} are not {sorted(SWEEP_NAME)}")
    if full_scale <= 0:
        raise ModelError(f"full scale {full_scale:.4g} V is not positive")
    worst = 0.0
    for name, rows in sweeps.items():
        vx, vy = sweep_inputs(name, rows[:, 0])
        worst = max(worst, float(np.max(np.abs(channel.frozen_output(vx, vy) - rows[:, 1]))))
    return worst / full_scale * 100
