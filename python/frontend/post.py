"""Figures that benches compute from their peaks: python -m frontend.post BENCH, in the run's folder."""

import math
import os
import re
import sys
from pathlib import Path

from .measure import NUMBER, MeasurementError, inl_percent_of_full_scale, ratio_deviation_percent, read_values

PULSES = {"flatness": 7, "linearity": 8}


def peaks(text, count):
    names = [f"{kind}{index}" for kind in ("q", "hg", "lg") for index in range(count)]
    values = read_values(text, names)
    return [[values[f"{kind}{index}"] for index in range(count)] for kind in ("q", "hg", "lg")]


def flatness(text):
    charges, high, low = peaks(text, PULSES["flatness"])
    print(f"ratio_deviation_pct = {ratio_deviation_percent(charges, high, low):.5f}")
    tight = read_values(text, ["hg_tight", "lg_tight"])
    shift = (tight["hg_tight"] / tight["lg_tight"]) / (high[0] / low[0]) - 1
    print(f"tight_shift_pct = {abs(shift) * 100:.5f}")


def linearity(text):
    charges, high, low = peaks(text, PULSES["linearity"])
    print(f"lg_inl_pct_fs = {inl_percent_of_full_scale(charges, low):.4f}")
    print(f"hg_peak_at_50pc_v = {high[-1]:.4f}")


def device(source):
    """The instance that a noise source belongs to: 'n.xdut.xshaper_hg.xopen.xrfn' for its resistor body."""
    return re.sub(r"\.(n?sg13_lv_[np]mos|nr1|r1)(_.*)?$", "", source)


def noise(text, shown=5):
    """The largest noise sources by device, each referred to the input in fC rms (their squares add up)."""
    volts_per_pc = read_values(text, ["hg_volts_per_pc"])["hg_volts_per_pc"]
    sources = {}
    for name, value in re.findall(rf"(?m)^onoise_total_(\S.*?) = ({NUMBER})$", text):
        sources[name] = float(value)
    if not sources:
        raise MeasurementError("the log has no noise contributions")
    # The bare name of a device that has named sources holds no share of the total, so only the named ones count.
    # Each share is in V rms, so shares add as squares.
    devices = {}
    for name, value in sources.items():
        if not any(other.startswith(name + "_") for other in sources):
            devices[device(name)] = devices.get(device(name), 0.0) + value ** 2
    for name, square in sorted(devices.items(), key=lambda item: -item[1])[:shown]:
        print(f"noise_source_fc = {math.sqrt(square) / volts_per_pc * 1000:.4f} {name}")


def main(bench):
    text = (Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log").read_text()
    {"flatness": flatness, "linearity": linearity, "noise": noise}[bench](text)


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (MeasurementError, OSError, KeyError, IndexError) as error:
        print(f"post failed: {error}", file=sys.stderr)
        sys.exit(1)
