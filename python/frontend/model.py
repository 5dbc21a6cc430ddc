"""Channel model: the PMT pulse through conveyor, mirror, trim and shaper, with parameters from block simulations.

Each stage is one function, in signal order. The conveyor is the anode capacitance charged through the conveyor's
input resistance, which falls as the current rises. The mirror is a second-order section (gate node and diode
drain) whose coefficients move with current, followed by its DC transfer, which holds the copy ratio and its
compression. The shaper is 5 kOhm || 5 pF times its closed-loop factor, clipped at its output swing.
"""

import dataclasses
import functools
import math

import numpy as np

from .measure import inl_percent_of_full_scale, line_fit

# design values
ANODE_F = 10e-12
SERIES_OHM = 10.0
RISE_S, FALL_S = 4e-9, 36e-9
DIODE_FINGERS, HG_FINGERS, LG_FINGERS, FEED_FINGERS = 760, 380, 45, 5
CODES = 64
MID_CODE = 32
TARGET_RATIO = 8.0
BOLTZMANN = 1.380649e-23

STEP_S = 0.05e-9
SPAN_S = 160e-9
NOISE_BAND_HZ = (1e3, 1e10)


class ModelError(ValueError):
    pass


def _checked(values, what, positive=False):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 2 or not np.all(np.isfinite(array)):
        raise ModelError(f"{what}: a table of at least two finite values is needed")
    if positive and np.any(array <= 0):
        raise ModelError(f"{what}: every value must be positive")
    return array


@dataclasses.dataclass(frozen=True)
class Table:
    """A quantity tabulated against current (A), interpolated linearly and held at the ends."""

    current: np.ndarray
    value: np.ndarray

    @classmethod
    def of(cls, current, value, what, positive=False):
        current, value = _checked(current, f"{what} current"), _checked(value, what, positive)
        if current.shape != value.shape or np.any(np.diff(current) <= 0):
            raise ModelError(f"{what}: currents must rise and match the values one for one")
        return cls(current, value)

    def __call__(self, current):
        return np.interp(current, self.current, self.value)

    def integral(self, start, end):
        """Integral of the quantity over current from start to end, exact for the linear interpolation."""
        return self._primitive(end) - self._primitive(start)

    @functools.cached_property
    def _cumulative(self):
        return np.concatenate([[0.0], np.cumsum(np.diff(self.current) * (self.value[1:] + self.value[:-1]) / 2)])

    def _primitive(self, current):
        cumulative = self._cumulative
        current = np.asarray(current, dtype=float)
        below, above = current < self.current[0], current > self.current[-1]
        inner = np.clip(current, self.current[0], self.current[-1])
        index = np.clip(np.searchsorted(self.current, inner) - 1, 0, len(self.current) - 2)
        offset = inner - self.current[index]
        slope = (self.value[index + 1] - self.value[index]) / (self.current[index + 1] - self.current[index])
        value = cumulative[index] + offset * (self.value[index] + slope * offset / 2)
        return value + np.where(below, (current - self.current[0]) * self.value[0], 0) \
            + np.where(above, (current - self.current[-1]) * self.value[-1], 0)


@dataclasses.dataclass(frozen=True)
class Mirror:
    """One output of the mirror: second-order coefficients against drain current and its DC transfer at mid code."""

    first: Table            # a (s), the sum of the time constants, mostly the gate pole
    second: Table           # b (s^2)
    output: Table           # output current into the shaper (A) against drain current, replica subtracted
    fingers: float          # the copy the DC transfer was measured at


@dataclasses.dataclass(frozen=True)
class Shaper:
    """Rf || Cf times the closed-loop factor, a rational function of s (coefficients in rising powers)."""

    feedback_ohm: float
    feedback_f: float
    numerator: tuple
    denominator: tuple
    clip_v: float           # largest differential output
    offset_v: float

    def __post_init__(self):
        numbers = [self.feedback_ohm, self.feedback_f, self.clip_v, self.offset_v, *self.numerator, *self.denominator]
        if not all(isinstance(number, (int, float)) and math.isfinite(number) for number in numbers):
            raise ModelError("a shaper parameter is missing or not a number")
        if self.feedback_ohm <= 0 or self.feedback_f <= 0 or self.clip_v <= 0 or not 0 < self.loop_factor <= 1:
            raise ModelError(f"shaper parameters out of range: {self}")

    @property
    def loop_factor(self):
        """T0 / (1 + T0), the closed-loop factor at DC."""
        return self.numerator[0] / self.denominator[0]

    @property
    def loop_gain(self):
        return self.loop_factor / (1 - self.loop_factor)


@dataclasses.dataclass(frozen=True)
class Noise:
    frequency: np.ndarray
    parallel: dict          # A^2/Hz at the PMT input for each gain, from the core
    series: np.ndarray      # V^2/Hz at the shaper input
    input_f: dict           # capacitance that the core leaves on each shaper input
    kelvin: float


@dataclasses.dataclass(frozen=True)
class Parameters:
    input_conductance: Table    # S against the current pulled from IN
    drain: Table                # conveyor drain current (A) against the current pulled from IN
    input_f: float              # IN node capacitance beside the anode's
    hg: Mirror
    lg: Mirror
    shaper_hg: Shaper
    shaper_lg: Shaper
    noise: Noise = None


# copies and trim

def copy_fingers(gain, code=MID_CODE, mismatch=0.0):
    """Fingers of a copy against 760 in the diode. LG takes 5 code/64 of the trim feed, and mismatch is relative."""
    if gain == "hg":
        fingers = HG_FINGERS
    elif gain == "lg":
        if code not in range(CODES):
            raise ModelError(f"code {code!r} is outside 0 to 63")
        fingers = LG_FINGERS + FEED_FINGERS * code / CODES
    else:
        raise ModelError(f"no gain called {gain!r}")
    if not math.isfinite(mismatch) or abs(mismatch) >= 1:
        raise ModelError(f"mismatch {mismatch!r} is not a relative error")
    return fingers * (1 + mismatch)


def copy_ratio(gain, code=MID_CODE, mismatch=0.0):
    return copy_fingers(gain, code, mismatch) / DIODE_FINGERS


def ratio_error_percent(code, mismatch=0.0):
    """HG over LG copy ratio against 8.00, in %, for an LG copy off by mismatch."""
    return (copy_fingers("hg") / copy_fingers("lg", code, mismatch) / TARGET_RATIO - 1) * 100


# PMT pulse

def pmt_current(time, charge):
    """Triangular anode current (A) of a charge (C) that starts at time zero, peak charge / 20 ns."""
    peak = 2 * charge / (RISE_S + FALL_S)
    time = np.asarray(time, dtype=float)
    rising = np.clip(time / RISE_S, 0, 1)
    falling = np.clip((RISE_S + FALL_S - time) / FALL_S, 0, 1)
    return peak * np.where(time < RISE_S, rising, falling) * (time >= 0)


# stages

def single_pole(time, current, time_constant):
    """Output of a pole whose time constant (s) is a function of its own output, by the exponential step."""
    output = np.zeros_like(current)
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        tau = time_constant(output[index - 1])
        output[index] = current[index - 1] + (output[index - 1] - current[index - 1]) * np.exp(-step / tau)
    return output


def _resolved(poles, step, what):
    """Refuse poles that the fixed step of fourth-order Runge-Kutta cannot follow (|p| step under 2)."""
    fastest = float(np.max(np.abs(poles)))
    if not math.isfinite(fastest) or fastest * step >= 2:
        raise ModelError(f"{what} has a pole at {fastest:.3g} rad/s, too fast for the {step:g} s step")


def second_order(time, drive, charge, second):
    """y + a(y) y' + b(y) y'' = drive, written so that charge is kept: q' = drive - y and y' = (q - A(y)) / b(y),
    where A is the integral of a over y, so the output carries exactly the input's charge. Fourth-order Runge-Kutta."""
    output = np.zeros_like(drive)
    value = np.zeros_like(drive[0])
    stored = np.zeros_like(drive[0])

    def slope(value, stored, force):
        return (stored - charge(value)) / second(value), force - value

    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        start, end = drive[index - 1], drive[index]
        middle = (start + end) / 2
        k1 = slope(value, stored, start)
        k2 = slope(value + step / 2 * k1[0], stored + step / 2 * k1[1], middle)
        k3 = slope(value + step / 2 * k2[0], stored + step / 2 * k2[1], middle)
        k4 = slope(value + step * k3[0], stored + step * k3[1], end)
        value = value + step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        stored = stored + step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        output[index] = value
    return output


def conveyor(time, pmt, parameters):
    """Drain current above rest. The input pole is (Canode + Cin)(Rseries + 1/gin), and gin rises with current."""
    capacitance = ANODE_F + parameters.input_f
    pulled = single_pole(time, pmt, lambda current: capacitance * (SERIES_OHM + 1 / parameters.input_conductance(current)))
    return parameters.drain(pulled) - parameters.drain(0.0)


def mirror(time, drain, rest, output, code=MID_CODE, mismatch=0.0, gain="lg"):
    """Copy current above rest into the shaper: the second-order section, then the DC transfer scaled by the code."""
    first, second = output.first(output.first.current), output.second(output.first.current)
    _resolved([np.roots([b, a, 1]) for a, b in zip(first, second)], STEP_S, f"the {gain} mirror")
    settled = second_order(time, drain, lambda current: output.first.integral(rest, rest + current),
                           lambda current: output.second(rest + current))
    scale = copy_fingers(gain, code, mismatch) / output.fingers
    return scale * (output.output(rest + settled) - output.output(rest))


def linear_section(time, drive, numerator, denominator):
    """Output of numerator(s) / denominator(s) in controllable form, by fourth-order Runge-Kutta."""
    numerator, denominator = np.asarray(numerator, float), np.asarray(denominator, float)
    order = len(denominator) - 1
    if order < 1 or len(numerator) > order or denominator[-1] == 0:
        raise ModelError("a section needs more poles than zeros")
    _resolved(np.roots(denominator[::-1]), time[1] - time[0], "a linear section")
    feedback = denominator[:-1] / denominator[-1]
    weights = np.zeros(order)
    weights[:len(numerator)] = numerator / denominator[-1]

    def slope(state, force):
        change = np.empty_like(state)
        change[:-1] = state[1:]
        change[-1] = force - np.tensordot(feedback, state, axes=1)
        return change

    state = np.zeros((order,) + np.shape(drive[0]))
    output = np.zeros_like(drive)
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        start, end = drive[index - 1], drive[index]
        middle = (start + end) / 2
        k1 = slope(state, start)
        k2 = slope(state + step / 2 * k1, middle)
        k3 = slope(state + step / 2 * k2, middle)
        k4 = slope(state + step * k3, end)
        state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        output[index] = np.tensordot(weights, state, axes=1)
    return output


def shaper(time, current, stage, pedestal_v):
    """Differential output above the pedestal: Rf || Cf, then the closed-loop factor, clipped at the swing."""
    feedback = single_pole(time, stage.feedback_ohm * current, lambda _: stage.feedback_ohm * stage.feedback_f)
    closed = linear_section(time, feedback, stage.numerator, stage.denominator)
    return np.minimum(closed + pedestal_v, stage.clip_v) - pedestal_v


def pedestal(parameters, gain, code=MID_CODE, mismatch=0.0):
    """Output at rest: what the replica leaves of the standing copy, through the shaper's DC transimpedance."""
    output, stage = _stages(parameters, gain)
    rest = parameters.drain(0.0)
    standing = output.output(rest) + (copy_fingers(gain, code, mismatch) - output.fingers) * rest / DIODE_FINGERS
    return float(standing * stage.feedback_ohm * stage.loop_factor + stage.offset_v)


def _stages(parameters, gain):
    if gain not in ("hg", "lg"):
        raise ModelError(f"no gain called {gain!r}")
    return getattr(parameters, gain), getattr(parameters, f"shaper_{gain}")


# channel

def waveforms(charges_pc, parameters, gain, code=MID_CODE, mismatch=0.0):
    """Time (s) and the differential output above the pedestal (V), one column for each charge (pC)."""
    charges = np.asarray(charges_pc, dtype=float)
    if charges.ndim != 1 or charges.size == 0 or not np.all(np.isfinite(charges) & (charges > 0)):
        raise ModelError(f"charges {charges_pc!r} must be positive numbers")
    output, stage = _stages(parameters, gain)
    time = np.arange(0, SPAN_S, STEP_S)
    pmt = pmt_current(time[:, None], charges[None, :] * 1e-12)
    drain = conveyor(time, pmt, parameters)
    copy = mirror(time, drain, parameters.drain(0.0), output, code, mismatch, gain)
    result = shaper(time, copy, stage, pedestal(parameters, gain, code, mismatch))
    if not np.all(np.isfinite(result)):
        raise ModelError(f"the {gain} waveform diverged: a time constant is too short for the {STEP_S:g} s step")
    return time, result


def peaks(charges_pc, parameters, gain, code=MID_CODE, mismatch=0.0):
    return waveforms(charges_pc, parameters, gain, code, mismatch)[1].max(axis=0)


# noise

def transfer(frequency, parameters, gain, code=MID_CODE, mismatch=0.0):
    """Small-signal transfer at rest from the PMT current to the differential output (Ohm)."""
    output, stage = _stages(parameters, gain)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    pulled = parameters.input_conductance.current
    conveyor_gain = np.interp(0.0, pulled, np.gradient(parameters.drain.value, pulled))
    tau = (ANODE_F + parameters.input_f) * (SERIES_OHM + 1 / parameters.input_conductance(0.0))
    rest = parameters.drain(0.0)
    mirror_gain = np.interp(rest, output.output.current, np.gradient(output.output.value, output.output.current))
    mirror_gain *= copy_fingers(gain, code, mismatch) / output.fingers
    section = 1 / (1 + s * output.first(rest) + s ** 2 * output.second(rest))
    return conveyor_gain / (1 + s * tau) * mirror_gain * section * shaper_transimpedance(frequency, stage)


def shaper_transimpedance(frequency, stage):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    feedback = stage.feedback_ohm / (1 + s * stage.feedback_ohm * stage.feedback_f)
    return feedback * np.polyval(stage.numerator[::-1], s) / np.polyval(stage.denominator[::-1], s)


def output_noise_density(parameters, gain, code=MID_CODE, mismatch=0.0):
    """V^2/Hz at the output: parallel noise through the channel, series and feedback noise through the shaper."""
    noise = parameters.noise
    if noise is None:
        raise ModelError("the parameters hold no noise densities")
    _, stage = _stages(parameters, gain)
    omega = 2 * np.pi * noise.frequency
    feedback = 2 * 4 * BOLTZMANN * noise.kelvin / stage.feedback_ohm
    admittance = np.abs(1 / stage.feedback_ohm + 1j * omega * (stage.feedback_f + noise.input_f[gain])) ** 2
    parallel = noise.parallel[gain] * np.abs(transfer(noise.frequency, parameters, gain, code, mismatch)) ** 2
    shaper_part = (feedback + noise.series * admittance) * np.abs(shaper_transimpedance(noise.frequency, stage)) ** 2
    return parallel + shaper_part


def enc_coulomb(frequency, density, volts_per_coulomb, band=NOISE_BAND_HZ):
    """Output noise (V^2/Hz) integrated over the band, referred to the input by the charge gain."""
    frequency, density = _checked(frequency, "frequency", positive=True), _checked(density, "noise density")
    if frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequencies must rise and match the densities one for one")
    if not (math.isfinite(volts_per_coulomb) and volts_per_coulomb > 0):
        raise ModelError(f"charge gain {volts_per_coulomb!r} is not positive")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise ModelError("the densities do not cover the noise band")
    return math.sqrt(np.trapezoid(density[inside], frequency[inside])) / volts_per_coulomb


# figures

def summary(parameters, charges_pc, linear_pc=(1, 2, 4), code=MID_CODE, mismatch=0.0):
    """Gains (V/pC), ratio and its error, LG peaks and nonlinearity, pedestals and noise of the model. The gains are
    slopes over linear_pc, which must include 1 pC, the charge that refers the noise to the input."""
    if 1 not in linear_pc:
        raise ModelError("the linear charges must include 1 pC")
    charges = {"hg": sorted(set(linear_pc)), "lg": sorted(set(linear_pc) | set(charges_pc))}
    figures = {}
    for gain, wanted in charges.items():
        found = dict(zip(wanted, peaks(wanted, parameters, gain, code, mismatch)))
        figures[f"{gain}_peaks"] = found
        figures[f"{gain}_gain"] = line_fit(linear_pc, [found[charge] for charge in linear_pc])[0]
        figures[f"{gain}_pedestal"] = pedestal(parameters, gain, code, mismatch)
        if parameters.noise is not None:
            density = output_noise_density(parameters, gain, code, mismatch)
            figures[f"{gain}_enc_fc"] = enc_coulomb(parameters.noise.frequency, density, found[1] / 1e-12) * 1e15
    figures["lg_peaks"] = np.array([figures["lg_peaks"][charge] for charge in charges_pc])
    figures["ratio"] = figures["hg_gain"] / figures["lg_gain"]
    figures["ratio_error_pct"] = (figures["ratio"] / TARGET_RATIO - 1) * 100
    figures["lg_inl_pct_fs"] = inl_percent_of_full_scale(charges_pc, figures["lg_peaks"])
    return figures
