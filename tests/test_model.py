import math

import numpy as np
import pytest

from frontend import model, model_bench
from frontend.measure import MeasurementError
from frontend.model import ModelError

REST = 100e-6
FEEDBACK_OHM, FEEDBACK_F = 5e3, 5e-12


def table(first, last, value):
    current = np.linspace(first, last, 50)
    return model.Table.of(current, value(current), "test")


def ideal_shaper(loop_factor=1.0, offset=0.0, clip=10.0):
    # two closed-loop poles at 0.2 ns, out of the way of a 25 ns shaper but resolved by the model's step
    return model.Shaper(FEEDBACK_OHM, FEEDBACK_F, (loop_factor,), (1.0, 0.4e-9, 0.04e-18), clip, offset)


def fast_mirror(gain, residual=0.0):
    fingers = model.copy_fingers(gain)
    return model.Mirror(table(0, 5e-3, lambda current: 0.4e-9 + 0 * current),
                        table(0, 5e-3, lambda current: 0.04e-18 + 0 * current),
                        table(0, 5e-3, lambda current: fingers / model.DIODE_FINGERS * (current - REST) + residual),
                        fingers)


def ideal_channel(residual=0.0, loop_factor=1.0):
    """A channel with every pole but Rf || Cf out of the way: conveyor at 1 Ohm beside 1 fF, mirror at 0.2 ns."""
    conductance = table(-1e-4, 5e-3, lambda current: 1 + 0 * current)
    drain = table(-1e-4, 5e-3, lambda current: REST + current)
    return model.Parameters(conductance, drain, -model.ANODE_F + 1e-15, fast_mirror("hg", residual),
                            fast_mirror("lg", residual), ideal_shaper(loop_factor), ideal_shaper(loop_factor))


# PMT pulse

def test_pulse_carries_its_charge_and_peaks_at_charge_over_20_ns():
    time = np.arange(0, 60e-9, 1e-12)
    current = model.pmt_current(time, 1e-12)
    assert np.trapezoid(current, time) == pytest.approx(1e-12, rel=1e-4)
    assert current.max() == pytest.approx(1e-12 / 20e-9, rel=1e-3)
    assert time[np.argmax(current)] == pytest.approx(4e-9, abs=2e-12)


# stages

def test_single_pole_peak_under_a_rectangular_pulse():
    time = np.arange(0, 60e-9, 0.01e-9)
    drive = np.where(time < 20e-9, 1.0, 0.0)
    output = model.single_pole(time, drive, lambda _: 10e-9)
    assert output.max() == pytest.approx(1 - math.exp(-2), rel=2e-3)


def test_second_order_step_critically_damped():
    tau = 5e-9
    time = np.arange(0, 50e-9, 0.01e-9)
    drive = np.ones((len(time), 1))
    output = model.second_order(time, drive, lambda value: 2 * tau * value, lambda _: tau ** 2)[:, 0]
    at_tau = np.argmin(np.abs(time - tau))
    assert output[at_tau] == pytest.approx(1 - 2 / math.e, rel=1e-2)
    assert output[-1] == pytest.approx(1, rel=1e-3)


def test_second_order_keeps_the_charge_when_its_coefficients_move():
    time = np.arange(0, 200e-9, 0.02e-9)
    drive = model.pmt_current(time, 25e-12)[:, None]
    first = table(0, 5e-3, lambda current: 9e-9 / (1 + current / 1e-4))
    second = table(0, 5e-3, lambda current: (4e-9 / (1 + current / 1e-4)) ** 2)
    output = model.second_order(time, drive, lambda value: first.integral(0, value), second)
    assert np.trapezoid(output[:, 0], time) == pytest.approx(25e-12, rel=1e-3)


def test_linear_section_first_order_step():
    time = np.arange(0, 40e-9, 0.01e-9)
    output = model.linear_section(time, np.ones((len(time), 1)), (1.0,), (1.0, 10e-9))[:, 0]
    assert output[np.argmin(np.abs(time - 10e-9))] == pytest.approx(1 - 1 / math.e, rel=1e-3)


def test_table_integral_is_exact_for_a_line():
    line = table(0, 1e-3, lambda current: 2 + 3e3 * current)
    assert line.integral(2e-4, 6e-4) == pytest.approx(2 * 4e-4 + 1.5e3 * (6e-4 ** 2 - 2e-4 ** 2), rel=1e-9)
    assert line.integral(6e-4, 2e-4) == pytest.approx(-line.integral(2e-4, 6e-4), rel=1e-9)


# copies and trim

@pytest.mark.parametrize("code, fingers, error", [(0, 45.0, 380 / 45 / 8 - 1), (32, 47.5, 0.0),
                                                  (63, 45 + 5 * 63 / 64, 380 / (45 + 5 * 63 / 64) / 8 - 1)])
def test_trim_law(code, fingers, error):
    assert model.copy_fingers("lg", code) == pytest.approx(fingers, rel=1e-12)
    assert model.copy_ratio("lg", code) == pytest.approx(fingers / 760, rel=1e-12)
    assert model.ratio_error_percent(code) == pytest.approx(error * 100, abs=1e-9)


def test_trim_law_signs_at_the_ends():
    assert model.ratio_error_percent(0) == pytest.approx(5.556, abs=1e-3)
    assert model.ratio_error_percent(63) == pytest.approx(-4.851, abs=1e-3)


def test_mismatch_of_the_lg_copy():
    assert model.ratio_error_percent(32, mismatch=0.01) == pytest.approx((1 / 1.01 - 1) * 100, rel=1e-9)
    assert model.copy_fingers("hg", mismatch=-0.02) == pytest.approx(380 * 0.98)


@pytest.mark.parametrize("code", [-1, 64, 31.5, "32", None])
def test_code_outside_the_trim_fails(code):
    with pytest.raises(ModelError):
        model.copy_fingers("lg", code)


@pytest.mark.parametrize("mismatch", [float("nan"), 1.5])
def test_garbled_mismatch_fails(mismatch):
    with pytest.raises(ModelError):
        model.copy_fingers("lg", 32, mismatch)


# channel

def ideal_peak(charge, fingers):
    """Triangle through Rf || Cf alone, by a fine convolution."""
    step = 1e-12
    time = np.arange(0, 200e-9, step)
    tau = FEEDBACK_OHM * FEEDBACK_F
    response = FEEDBACK_OHM / tau * np.exp(-time / tau) * step
    current = model.pmt_current(time, charge) * fingers / 760
    # the same linear convolution as np.convolve, through the FFT, which takes milliseconds instead of seconds
    size = 2 * len(time)
    full = np.fft.irfft(np.fft.rfft(current, size) * np.fft.rfft(response, size), size)
    return full[:len(time)].max()


@pytest.mark.parametrize("gain, fingers", [("hg", 380), ("lg", 47.5)])
def test_ideal_channel_peak(gain, fingers):
    peak = model.peaks([1.0], ideal_channel(), gain)[0]
    assert peak == pytest.approx(ideal_peak(1e-12, fingers), rel=3e-3)


def test_code_scales_the_lg_peak():
    parameters = ideal_channel()
    low, high = model.peaks([4.0], parameters, "lg", code=0)[0], model.peaks([4.0], parameters, "lg", code=63)[0]
    assert high / low == pytest.approx((45 + 5 * 63 / 64) / 45, rel=1e-6)


def test_loop_factor_scales_the_peak():
    full = model.peaks([1.0], ideal_channel(), "lg")[0]
    assert model.peaks([1.0], ideal_channel(loop_factor=0.96), "lg")[0] == pytest.approx(0.96 * full, rel=1e-4)


def test_clipping_holds_the_output_at_its_swing():
    parameters = ideal_channel()
    clipped = model.Parameters(**{**parameters.__dict__, "shaper_hg": ideal_shaper(clip=0.7)})
    assert model.peaks([50.0], clipped, "hg")[0] == pytest.approx(0.7, rel=1e-9)


def test_pedestal_from_the_residual_current():
    parameters = ideal_channel(residual=2e-6, loop_factor=0.96)
    assert model.pedestal(parameters, "hg") == pytest.approx(2e-6 * 5e3 * 0.96, rel=1e-9)
    # at code 0 the LG copy stands 2.5 fingers lower against the same replica
    expected = (2e-6 - 2.5 / 760 * REST) * 5e3 * 0.96
    assert model.pedestal(parameters, "lg", code=0) == pytest.approx(expected, rel=1e-9)


def test_summary_of_the_ideal_channel():
    figures = model.summary(ideal_channel(), model_bench.CHARGES_PC)
    assert figures["ratio"] == pytest.approx(8.0, rel=1e-6)
    assert abs(figures["ratio_error_pct"]) < 1e-4
    assert figures["lg_inl_pct_fs"] < 1e-3
    assert figures["lg_gain"] == pytest.approx(ideal_peak(1e-12, 47.5) / 1e-12 * 1e-12, rel=3e-3)


@pytest.mark.parametrize("charges", [[], [0.0], [-1.0], [float("nan")]])
def test_bad_charges_fail(charges):
    with pytest.raises(ModelError):
        model.peaks(charges, ideal_channel(), "lg")


def test_a_step_too_long_for_the_mirror_fails():
    parameters = ideal_channel()
    unresolved = model.Parameters(**{**parameters.__dict__, "lg": model.Mirror(
        table(0, 5e-3, lambda current: 1e-12 + 0 * current), table(0, 5e-3, lambda current: 1e-25 + 0 * current),
        parameters.lg.output, parameters.lg.fingers)})
    with pytest.raises(ModelError):
        model.peaks([1.0], unresolved, "lg")


# noise

def test_enc_of_white_parallel_noise_through_the_shaping():
    density = 4 * model.BOLTZMANN * 300 / 5e3
    frequency = np.logspace(3, 13, 2001)
    shaper = ideal_shaper()
    output = density * np.abs(model.shaper_transimpedance(frequency, shaper)) ** 2
    tau = FEEDBACK_OHM * FEEDBACK_F
    enc = model.enc_coulomb(frequency, output, FEEDBACK_OHM / tau, band=(1e3, 1e13))
    assert enc == pytest.approx(math.sqrt(density * tau / 4), rel=2e-3)


def test_enc_fails_on_a_garbled_density_or_gain():
    frequency = np.logspace(3, 10, 50)
    with pytest.raises(ModelError):
        model.enc_coulomb(frequency, np.full(50, np.nan), 1.0)
    with pytest.raises(ModelError):
        model.enc_coulomb(frequency, np.ones(50), 0.0)
    with pytest.raises(ModelError):
        model.enc_coulomb(frequency[:10], np.ones(10), 1.0, band=(1e9, 1e10))


def test_noise_needs_its_densities():
    with pytest.raises(ModelError):
        model.output_noise_density(ideal_channel(), "hg")


# parameters

@pytest.mark.parametrize("current, value", [([0, 2, 1], [1, 2, 3]), ([0, 1, 2], [1, np.nan, 3]), ([0, 1], [1, 2, 3]),
                                            ([0], [1])])
def test_garbled_table_fails(current, value):
    with pytest.raises(ModelError):
        model.Table.of(current, value, "test")


def test_rational_fit_recovers_a_known_response():
    frequency = np.logspace(5, 7.8, 40)
    s = 2j * np.pi * frequency
    response = 0.97 * (1 + s * 25e-9) / ((1 + s * 24e-9) * (1 + s * 3e-9) * (1 + s * 0.7e-9))
    numerator, denominator, error = model_bench.fit_rational(frequency, response, 2, 3)
    assert error < 1e-6
    assert numerator[0] / denominator[0] == pytest.approx(0.97, rel=1e-6)
    single, _ = model_bench.fit_denominator(frequency, 1 / (1 + s * 4e-9), 1)
    assert single[1] / single[0] == pytest.approx(4e-9, rel=1e-6)


def test_rational_fit_refuses_an_unstable_pole():
    frequency = np.logspace(5, 8, 30)
    with pytest.raises(MeasurementError):
        model_bench.fit_rational(frequency, 1 / (1 - 2j * np.pi * frequency * 1e-8), 0, 1)


def test_wrdata_columns_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench.columns(tmp_path / "absent.txt", 1)
    (tmp_path / "short.txt").write_text("1 2\n2 3\n")
    with pytest.raises(MeasurementError):
        model_bench.columns(tmp_path / "short.txt", 2)
    (tmp_path / "nan.txt").write_text("1 nan\n2 3\n")
    with pytest.raises(MeasurementError):
        model_bench.columns(tmp_path / "nan.txt", 1)
    (tmp_path / "good.txt").write_text("1 5 1 7\n2 6 2 8\n")
    scale, (first, second) = model_bench.columns(tmp_path / "good.txt", 2)
    assert list(first) == [5, 6] and list(second) == [7, 8]


def test_transistor_peaks_need_every_charge():
    names = [f"{gain}{index}" for gain in ("hg", "lg") for index in range(len(model_bench.CHARGES_PC))]
    text = "\n".join(f"{name} = 0.{index + 1}" for index, name in enumerate(names)) + "\nhg_base = 0.01\nlg_base = 0.001\n"
    high, low, hg_base, lg_base = model_bench.transistor_peaks(text)
    assert low[0] == pytest.approx(0.9) and hg_base == 0.01
    with pytest.raises(MeasurementError):
        model_bench.transistor_peaks(text.replace("lg3 = ", "lg3 = garbled"))
    with pytest.raises(MeasurementError):
        model_bench.transistor_peaks(text.replace("lg_base = 0.001\n", ""))


def test_channel_deck_pulses():
    deck = model_bench.channel_deck()
    assert "304n 0.05m 340n 0" in deck
    assert f"{model_bench.pulse_starts()[-1] + 4}n 2.5m" in deck
    assert deck.count("meas tran lg") == 2 * len(model_bench.CHARGES_PC)


@pytest.mark.parametrize("change", [{"feedback_ohm": float("nan")}, {"feedback_f": -5e-12}, {"numerator": (1.2,)},
                                    {"clip_v": None}])
def test_garbled_shaper_parameter_fails(change):
    values = {"feedback_ohm": 5e3, "feedback_f": 5e-12, "numerator": (0.97,), "denominator": (1.0, 1e-9),
              "clip_v": 0.7, "offset_v": 0.0, **change}
    with pytest.raises(ModelError):
        model.Shaper(**values)


def test_a_missing_block_file_names_the_log(tmp_path):
    with pytest.raises(RuntimeError, match="model_core.log"):
        model_bench.read_from(tmp_path, "core", model_bench.core_parameters, "hg_input_f = 1e-12\nlg_input_f = 1e-12\n")
