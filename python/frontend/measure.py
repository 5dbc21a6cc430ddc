"""Measurements on shaper waveforms and bench results."""

import math
import re

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasurementError(ValueError):
    pass


def finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasurementError(f"{what}: missing or non-finite values")
    return array


def read_values(text, names):
    """The last 'name = number' of each name in a log. A missing name or a garbled value is an error."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
        if not lines:
            raise MeasurementError(f"{name}: not in the log")
        if not re.fullmatch(NUMBER, lines[-1]):
            raise MeasurementError(f"{name}: {lines[-1]!r} is not a number")
        found[name] = float(lines[-1])
    return found


def peak_above_baseline(time, value, baseline, window):
    """Largest excursion of value inside window, less its mean over the baseline window before the pulse."""
    time, value = finite(time, "time"), finite(value, "value")
    if time.shape != value.shape or np.any(np.diff(time) <= 0):
        raise MeasurementError("time and value must be equal, increasing series")
    if not baseline[1] <= window[0]:
        raise MeasurementError("the baseline must end before the pulse window")
    pedestal = _window(time, value, baseline)
    inside = _window(time, value, window)
    return float(np.max(inside) - np.mean(pedestal))


def _window(time, value, span):
    mask = (time >= span[0]) & (time <= span[1])
    if np.count_nonzero(mask) < 2:
        raise MeasurementError(f"too few samples between {span[0]:g} and {span[1]:g}")
    return value[mask]


def line_fit(x, y):
    """Least-squares slope and intercept."""
    x, y = finite(x, "x"), finite(y, "y")
    if x.shape != y.shape or x.size < 2 or np.ptp(x) == 0:
        raise MeasurementError("a line fit needs two or more distinct points")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def two_point_slope(charges, peaks):
    """Slope between the first and last reading, as the trim takes it."""
    charges, peaks = finite(charges, "charges"), finite(peaks, "peaks")
    if charges.size != 2 or peaks.size != 2 or charges[1] <= charges[0]:
        raise MeasurementError("two readings at increasing charge are needed")
    return float((peaks[1] - peaks[0]) / (charges[1] - charges[0]))


def inl_percent_of_full_scale(charges, peaks):
    """Largest deviation from the least-squares line, in % of the fitted value at the largest charge."""
    charges, peaks = finite(charges, "charges"), finite(peaks, "peaks")
    slope, intercept = line_fit(charges, peaks)
    full_scale = slope * np.max(charges) + intercept
    if full_scale <= 0:
        raise MeasurementError("the fitted full scale is not positive")
    return float(np.max(np.abs(peaks - (slope * charges + intercept))) / full_scale * 100)


def ratio_deviation_percent(charges, high, low):
    """Largest deviation of the peak ratio high/low from the ratio of the fitted slopes, in %."""
    charges, high, low = finite(charges, "charges"), finite(high, "high"), finite(low, "low")
    if np.any(low <= 0) or np.any(high <= 0):
        raise MeasurementError("peaks must be positive")
    slope_ratio = line_fit(charges, high)[0] / line_fit(charges, low)[0]
    return float(np.max(np.abs(high / low / slope_ratio - 1)) * 100)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of a complex loop gain.

    The lag is counted from the nearest multiple of 180 degrees to the phase at the lowest frequency, so the sign
    convention of the probe does not matter.
    """
    frequency = finite(frequency, "frequency")
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if loop_gain.shape != frequency.shape or not np.all(np.isfinite(loop_gain)):
        raise MeasurementError("missing or non-finite loop gain")
    magnitude = np.abs(loop_gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or below.size == 0:
        raise MeasurementError("the loop gain does not cross unity")
    k = below[0]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    phase = np.unwrap(np.angle(loop_gain))
    at_crossing = phase[k] + share * (phase[k + 1] - phase[k])
    reference = round(phase[0] / math.pi) * math.pi
    return float(180 + math.degrees(at_crossing - reference))
