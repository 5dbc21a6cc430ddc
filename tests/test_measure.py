import math

import numpy as np
import pytest

from frontend import measure
from frontend.measure import MeasurementError

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def cr_rc(time, start, tau, peak):
    """CR-RC pulse of a given peak, starting at start."""
    t = np.clip(time - start, 0, None)
    return peak * (t / tau) * np.exp(1 - t / tau)


# peak against its baseline

def test_small_pulse_on_pedestal():
    time = np.linspace(0, 500e-9, 50001)
    value = 4.7e-3 + cr_rc(time, 300e-9, 25e-9, 1.29e-3)
    peak = measure.peak_above_baseline(time, value, (250e-9, 300e-9), (300e-9, 400e-9))
    assert peak == pytest.approx(1.29e-3, rel=1e-4)


def test_pulse_inside_baseline_is_refused():
    time = np.linspace(0, 500e-9, 5001)
    value = cr_rc(time, 300e-9, 25e-9, 1e-3)
    with pytest.raises(MeasurementError):
        measure.peak_above_baseline(time, value, (300e-9, 400e-9), (250e-9, 300e-9))


def test_negative_pulse_is_not_read_as_positive():
    time = np.linspace(0, 500e-9, 5001)
    value = -cr_rc(time, 300e-9, 25e-9, 1e-3)
    assert measure.peak_above_baseline(time, value, (250e-9, 300e-9), (300e-9, 400e-9)) == pytest.approx(0, abs=1e-9)


def test_empty_window_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(MeasurementError):
        measure.peak_above_baseline(time, np.zeros_like(time), (0, 50e-9), (200e-9, 300e-9))


def test_non_finite_waveform_fails():
    time = np.linspace(0, 500e-9, 501)
    value = np.zeros_like(time)
    value[10] = np.nan
    with pytest.raises(MeasurementError):
        measure.peak_above_baseline(time, value, (0, 100e-9), (100e-9, 200e-9))


# fits

def test_line_fit_known_answer():
    charges = np.array([1.0, 2.0, 4.0, 8.0])
    assert measure.line_fit(charges, 0.0064 * charges + 0.002) == pytest.approx((0.0064, 0.002), rel=1e-9)


def test_two_point_slope_sign_and_order():
    assert measure.two_point_slope([0.5, 4.0], [0.01, 0.08]) == pytest.approx(0.02)
    with pytest.raises(MeasurementError):
        measure.two_point_slope([4.0, 0.5], [0.08, 0.01])


@pytest.mark.parametrize("first, second", [(0.003, -0.001), (-0.001, 0.003)])
def test_inl_takes_the_larger_deviation_in_either_order(first, second):
    charges = np.array([1.0, 5.0, 10.0, 20.0, 30.0, 40.0, 50.0])
    ideal = 0.008 * charges
    bent = ideal.copy()
    bent[2] += first
    bent[4] += second
    slope, intercept = measure.line_fit(charges, bent)
    residual = np.abs(bent - (slope * charges + intercept)).max()
    expected = residual / (slope * 50 + intercept) * 100
    assert measure.inl_percent_of_full_scale(charges, bent) == pytest.approx(expected, rel=1e-9)
    assert measure.inl_percent_of_full_scale(charges, bent) > 0.5


def test_inl_of_a_straight_line_is_zero():
    charges = np.array([1.0, 10.0, 50.0])
    assert measure.inl_percent_of_full_scale(charges, 0.008 * charges) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_ratio_deviation_picks_the_worst(swap):
    charges = np.array([0.2, 0.5, 1.0, 2.0, 5.0])
    low = 0.0064 * charges
    shift = np.array([1 + 0.004, 1, 1, 1 - 0.001, 1])
    if swap:
        shift = shift[::-1]
    high = 8 * low * shift
    slope_ratio = measure.line_fit(charges, high)[0] / measure.line_fit(charges, low)[0]
    expected = np.abs(high / low / slope_ratio - 1).max() * 100
    assert measure.ratio_deviation_percent(charges, high, low) == pytest.approx(expected, rel=1e-9)
    assert 0.3 < expected < 0.6


def test_ratio_deviation_refuses_negative_peaks():
    with pytest.raises(MeasurementError):
        measure.ratio_deviation_percent([0.2, 1, 5], [0.01, 0.05, 0.25], [-0.001, 0.006, 0.03])


# phase margin

def two_pole_loop(frequency, gain, first, second, sign=1):
    s = 1j * frequency
    return sign * gain / ((1 + s / first) * (1 + s / second))


@pytest.mark.parametrize("sign", [1, -1])
def test_phase_margin_two_poles(sign):
    frequency = np.logspace(3, 11, 4001)
    loop = two_pole_loop(frequency, 1000, 1e5, 100e6, sign)
    crossing = frequency[np.argmin(np.abs(np.abs(loop) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e5) + math.atan(crossing / 100e6))
    assert measure.phase_margin(frequency, loop) == pytest.approx(expected, abs=0.2)
    assert 40 < expected < 60


def test_phase_margin_without_crossing_fails():
    frequency = np.logspace(3, 6, 100)
    with pytest.raises(MeasurementError):
        measure.phase_margin(frequency, two_pole_loop(frequency, 1000, 1e9, 1e10))


# logs

def test_read_values_from_a_log():
    values = measure.read_values((CASES / "bench_log_good.txt").read_text(), ["c16_hg0", "c16_lg1"])
    assert values == {"c16_hg0": pytest.approx(0.02561), "c16_lg1": pytest.approx(0.0242)}


@pytest.mark.parametrize("name", ["c16_lg0", "c16_hg1", "c48_hg0"])
def test_read_values_refuses_garbled_or_missing(name):
    with pytest.raises(MeasurementError):
        measure.read_values((CASES / "bench_log_garbled.txt").read_text(), [name])
