import math
import random
from pathlib import Path

import pytest

from frontend import trim, trim_bench
from frontend.trim import Reading, TrimError

# Shaper volts per pC of anode charge for each finger of the mirror copy (0.32 V at 3.125 pC on a shaper,
# 760 fingers in the diode), and the pedestals left by the replica.
VOLTS_PER_FINGER_PC = 0.32 / 3.125 / 760
PEDESTAL_HG, PEDESTAL_LG = 2.0e-3, -0.6e-3


class Channel:
    """A channel whose LG copy is off by mismatch (%) and whose readings carry Gaussian noise."""

    def __init__(self, mismatch_pct, sigma_lg_pct=0.0, pulses=1, seed=0):
        self.scale = 1 + mismatch_pct / 100
        self.sigma = sigma_lg_pct / 100 / math.sqrt(pulses)
        self.random = random.Random(seed)

    def lg_fingers(self, code):
        return (45 + 5 * code / 64) * self.scale

    def peaks(self, code, charge):
        high = 380 * VOLTS_PER_FINGER_PC * charge + PEDESTAL_HG
        low = self.lg_fingers(code) * VOLTS_PER_FINGER_PC * charge + PEDESTAL_LG
        # LG noise is sigma of its own reading, and HG carries the same absolute noise
        noise = self.sigma * abs(low)
        return high + self.random.gauss(0, noise), low + self.random.gauss(0, noise)

    def read(self, codes):
        readings = []
        for code in codes:
            pairs = [self.peaks(code, charge) for charge in trim.CHARGES_PC]
            readings.append(Reading(code, trim.CHARGES_PC, tuple(p[0] for p in pairs), tuple(p[1] for p in pairs)))
        return readings

    def ideal_code(self):
        return min(trim.CODES, key=lambda code: abs(380 / self.lg_fingers(code) / trim.TARGET - 1))


@pytest.mark.parametrize("mismatch", [-4.0, -0.35, 0.0, 0.7, 4.5])
def test_noiseless_trim_finds_the_best_code(mismatch):
    channel = Channel(mismatch)
    result = trim.trim(channel.read)
    assert result.code == channel.ideal_code()
    assert abs(result.error_pct) <= 0.164 / 2 + 1e-6


def test_drift_is_the_held_ratio_against_typical():
    typical = Channel(0).read([32])[0]
    corner = Channel(-0.4).read([32])[0]
    # LG fell by 0.4%, so the ratio rose by 1/0.996 - 1
    assert trim.drift_percent(corner, typical) == pytest.approx((1 / 0.996 - 1) * 100, rel=1e-9)
    assert trim.drift_percent(typical, corner) == pytest.approx((0.996 - 1) * 100, rel=1e-9)


def test_drift_of_two_codes_fails():
    channel = Channel(0)
    with pytest.raises(TrimError):
        trim.drift_percent(*channel.read([31, 32]))


def test_mid_code_ratio_is_the_target():
    assert Channel(0).read([32])[0].ratio == pytest.approx(8.0, rel=1e-12)


@pytest.mark.parametrize("mismatch, code", [(-6.0, 63), (6.0, 0)])
def test_code_is_clamped_at_the_ends(mismatch, code):
    assert trim.trim(Channel(mismatch).read).code == code


@pytest.mark.parametrize("offset", [-1, 1])
def test_verify_keeps_the_best_of_three(offset):
    channel = Channel(0.3)
    estimate = trim.solve(*channel.read(trim.SEARCH_CODES))

    def read(codes):
        readings = channel.read(codes)
        # one neighbour reads exactly on target, the others off it
        return [Reading(r.code, r.charges, r.high, tuple(h / 8 for h in r.high)) if r.code == estimate + offset else r for r in readings]

    assert trim.trim(read).code == estimate + offset


@pytest.mark.parametrize("broken", ["nan", "none", "flat", "falling", "swapped"])
def test_bad_readings_are_refused(broken):
    good = Channel(0).read([16])[0]
    high, low = list(good.high), list(good.low)
    if broken == "nan":
        low[1] = float("nan")
    elif broken == "none":
        high[0] = None
    elif broken == "flat":
        low[1] = low[0]
    elif broken == "falling":
        high = high[::-1]
    else:
        low, high = [-value for value in low], high
    with pytest.raises(TrimError):
        Reading(16, good.charges, tuple(high), tuple(low)).ratio


def test_wrong_codes_from_the_reader_are_refused():
    channel = Channel(0)
    with pytest.raises(TrimError):
        trim.trim(lambda codes: channel.read([code + 1 for code in codes]))


def test_ratio_rising_with_code_is_refused():
    channel = Channel(0)
    first, second = channel.read([16, 48])
    with pytest.raises(TrimError):
        trim.solve(Reading(16, first.charges, first.high, second.low), Reading(48, second.charges, second.high, first.low))


def scatter(pulses, trials=1000):
    """Codes chosen with 0.5% of LG noise on one pulse, averaged over pulses, against the noiseless choice."""
    misses, spread = 0, []
    for seed in range(trials):
        mismatch = random.Random(10_000 + seed).gauss(0, 0.35)
        channel = Channel(mismatch, sigma_lg_pct=0.5, pulses=pulses, seed=seed)
        error = trim.trim(channel.read).code - channel.ideal_code()
        spread.append(error)
        misses += abs(error) > 1
    return misses / trials, (sum(e * e for e in spread) / trials) ** 0.5


def test_noisy_readings_averaged_over_256_pulses_land_within_one_lsb():
    miss_rate, rms = scatter(256)
    assert miss_rate <= 0.01
    single_miss_rate, single_rms = scatter(1)
    print(f"N=256: {miss_rate:.1%} beyond one LSB, rms {rms:.2f} LSB; N=1: {single_miss_rate:.1%}, rms {single_rms:.2f} LSB")
    assert single_rms > 2 * rms
    assert single_miss_rate > 10 * max(miss_rate, 0.001)


def bench_session(slots):
    return trim_bench.Session(".param vdd=1.2\n", "cells.spice", Path("."), "typical", slots)


def test_bench_pin_corners_do_not_depend_on_the_codes():
    # a resume alters the pin sources, and ngspice steps over any corner that the alter adds
    session = bench_session(6)
    session.codes = [16, 48]
    before = list(session.pin_points())
    session.codes = [16, 48, 35, 36, 37, 32]
    after = list(session.pin_points())
    assert len(before) == len(after) == 6
    for old, new in zip(before, after):
        assert old.split()[::2] == new.split()[::2]
    assert after[0].split()[1::2] == ["0", "0", "0", "0", "1.2", "1.2", "0", "0", "1.2", "1.2", "0"]


def test_bench_slots_settle_before_each_baseline():
    slots = trim_bench.schedule(6)
    assert slots[0][1][0] - trim_bench.BASELINE_NS >= 0
    for (_, _, end), (switch, pulses, _) in zip(slots, slots[1:]):
        assert switch == end
        assert pulses[0] - switch == trim_bench.SETTLE_NS >= trim_bench.BASELINE_NS
    for _, pulses, end in slots:
        assert pulses[1] - pulses[0] == trim_bench.GAP_NS > trim_bench.WINDOW_NS + trim_bench.BASELINE_NS
        assert end - pulses[1] == trim_bench.WINDOW_NS


def test_bench_refuses_more_codes_than_slots():
    with pytest.raises(RuntimeError):
        bench_session(2).read([16, 48, 32])


def test_bench_pulses_carry_their_charge():
    points = bench_session(2).anode_points().split()
    peaks = [float(value[:-1]) * 1e-3 for value in points[3::6]]
    starts = [float(value[:-1]) for value in points[0::6]]
    assert [peak * 20e-9 for peak in peaks] == pytest.approx([0.5e-12, 4e-12, 0.5e-12, 4e-12])
    assert starts == [start for _, pulses, _ in trim_bench.schedule(2) for start in pulses]
