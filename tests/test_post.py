import re
from pathlib import Path

import numpy as np
import pytest

from frontend import post
from frontend.measure import MeasurementError, ratio_deviation_percent

CASES = Path(__file__).parent / "cases"


def figures(capsys):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)", capsys.readouterr().out)}


def test_flatness_known_answer(capsys):
    post.flatness((CASES / "flatness_log.txt").read_text())
    printed = figures(capsys)
    charges = np.array([0.2, 0.4, 0.8, 1.6, 3.2, 4.8, 6.4])
    high = 0.05 * charges
    low = np.array([1.25e-3, 2.5e-3, 5e-3, 1e-2, 2e-2, 3e-2, 4.02e-2])
    assert printed["ratio_deviation_pct"] == pytest.approx(ratio_deviation_percent(charges, high, low), rel=1e-4)
    assert printed["tight_shift_pct"] == pytest.approx(0.008, rel=1e-3)


def test_flatness_with_a_missing_peak_fails():
    text = re.sub(r"(?m)^lg4 = .*\n", "", (CASES / "flatness_log.txt").read_text())
    with pytest.raises(MeasurementError):
        post.flatness(text)


def test_noise_sources_summed_by_device_and_ranked(capsys):
    post.noise((CASES / "noise_log.txt").read_text(), shown=3)
    lines = capsys.readouterr().out.strip().split("\n")
    assert [line.split()[-1] for line in lines] == ["n.xdut.xcore.xmirror.xhg", "n.xdut.xcore.xmirror.xdiode",
                                                    "n.xdut.xcore.xreplica.xhg_degen"]
    # idid and igig of one device add as squares; the bare device line is no share of its own
    assert float(lines[0].split()[2]) == pytest.approx(np.hypot(8.4e-5, 5.2e-5) / 4.8e-2 * 1000, rel=1e-3)
    assert float(lines[2].split()[2]) == pytest.approx(5.0e-5 / 4.8e-2 * 1000, rel=1e-3)


def test_noise_ranking_follows_the_values_in_either_order(capsys):
    for first, second in ((3e-5, 1e-5), (1e-5, 3e-5)):
        post.noise("hg_volts_per_pc = 0.05\n"
                   f"onoise_total_n.xa.nsg13_lv_nmos_idid = {first}\n"
                   f"onoise_total_n.xb.nsg13_lv_nmos_idid = {second}\n", shown=1)
        assert capsys.readouterr().out.split()[-1] == ("n.xa" if first > second else "n.xb")


def test_noise_without_sources_fails():
    with pytest.raises(MeasurementError):
        post.noise("hg_volts_per_pc = 0.048\nonoise_total = 1e-4\n")

