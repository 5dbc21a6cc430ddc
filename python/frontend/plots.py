"""Datasheet plots from the logs of a signoff run: python -m frontend.plots BUILD_FOLDER OUT_FOLDER."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from .measure import NUMBER, line_fit, read_values

CORNERS = ["typ_1p20V_27C", "slow_1p14V_85C", "slow_1p14V_m20C", "fast_1p26V_m20C"]

# the own row's crossing, by its run folders' prefix, and its label
CROSSING = ("fast_1p26V_m20C_temp_85_vdd_1.14", "fast MOS\n1p14V_85C")


def peaks(log, count):
    values = read_values(log.read_text(), [f"{kind}{index}" for kind in ("q", "hg", "lg") for index in range(count)])
    return [np.array([values[f"{kind}{index}"] for index in range(count)]) for kind in ("q", "hg", "lg")]


def linearity(spec, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        log = spec / "linearity" / corner / "run.log"
        if log.exists():
            charges, _, low = peaks(log, 8)
            slope, intercept = line_fit(charges, low)
            residual = (low - (slope * charges + intercept)) / (slope * charges.max() + intercept) * 100
            axes.plot(charges, residual, marker="o", label=corner)
    axes.set_xlabel("anode charge (pC)")
    axes.set_ylabel("LG deviation from line (% FS)")
    axes.set_title("LG linearity, linearity bench\ndrawn conveyor, replica, mirror and trim", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "lg_linearity.png")


def flatness(spec, out):
    charges, high, low = peaks(spec / "flatness" / "typ_1p20V_27C" / "run.log", 7)
    slope_ratio = line_fit(charges, high)[0] / line_fit(charges, low)[0]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogx(charges, (high / low / slope_ratio - 1) * 100, marker="o")
    axes.set_xticks(charges, [f"{charge:g}" for charge in charges])
    axes.minorticks_off()
    axes.axhline(0.3, color="grey", linestyle="--")
    axes.axhline(-0.3, color="grey", linestyle="--")
    axes.set_xlabel("anode charge (pC)")
    axes.set_ylabel("HG/LG peak ratio against slope ratio (%)")
    axes.set_title("Ratio flatness at typical, flatness bench\ndrawn conveyor, replica, mirror and trim", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "ratio_flatness.png")


def trim(spec, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    places = CORNERS + [CROSSING[0]]
    for position, place in enumerate(places):
        logs = sorted((spec / "trim").glob(f"{place}_sample_*/command.log"))
        if not logs:
            raise ValueError(f"{place}: the trim bench left no samples")
        for log in logs:
            values = read_values(log.read_text(), ["untrimmed_error_pct", "ratio_error_pct"])
            axes.plot([position - 0.15, position + 0.15], [values["untrimmed_error_pct"], values["ratio_error_pct"]],
                      color="tab:blue", alpha=0.4, marker="o", markersize=3)
    axes.axhspan(-0.5, 0.5, color="tab:green", alpha=0.1)
    labels = [re.sub(r"_", "\n", corner, count=1) for corner in CORNERS] + [CROSSING[1]]
    axes.set_xticks(range(len(places)), labels, fontsize=7)
    axes.set_ylabel("ratio error from 8.00 (%)")
    axes.set_title("Untrimmed (left) and trimmed (right), trim bench,\n10 samples a corner, 40 at the crossing, "
                   "drawn core", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "ratio_trim.png")


def gains(spec, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, colour in zip(CORNERS, ["tab:blue", "tab:orange", "tab:green", "tab:red"]):
        log = spec / "linearity" / corner / "run.log"
        if log.exists():
            charges, high, low = peaks(log, 8)
            axes.loglog(charges, high, marker="o", color=colour, label=f"HG {corner}")
            axes.loglog(charges, low, marker="s", linestyle="--", color=colour, label=f"LG {corner}")
    axes.set_xlabel("anode charge (pC)")
    axes.set_ylabel("differential output peak (V)")
    axes.set_title("Peaks against charge, linearity bench\ndrawn conveyor, replica, mirror and trim", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "peaks.png")


def trim_steps(spec, out, run="typ_1p20V_27C_sample_1"):
    text = (spec / "trim" / run / "command.log").read_text()
    readings = {int(code): float(ratio) for code, ratio in re.findall(r"(?m)^typ_ratio_code_(\d+) = (\S+)$", text)}
    chosen = read_values(text, ["code"])["code"]
    if len(readings) < 3:
        raise ValueError(f"{run}: the trim bench printed fewer than three readings")
    search = sorted(readings)[:1] + sorted(readings)[-1:]
    codes = np.arange(64)
    slope = (1 / readings[search[1]] - 1 / readings[search[0]]) / (search[1] - search[0])
    line = 1 / (1 / readings[search[0]] + slope * (codes - search[0]))
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(codes, line, color="grey", linewidth=1, label="line through the search codes")
    axes.plot(list(readings), list(readings.values()), "o", label="readings")
    axes.plot([chosen], [readings[int(chosen)]], "o", markersize=10, fillstyle="none", color="tab:red", label=f"code {int(chosen)} kept")
    axes.axhline(8.0, color="tab:green", linestyle="--", linewidth=1)
    axes.set_xlabel("trim code")
    axes.set_ylabel("HG/LG slope ratio")
    axes.set_title(f"Trim procedure, {run.replace('_sample_', ' sample ')}, trim bench\ndrawn conveyor, replica, mirror and trim", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "trim_steps.png")


def noise_spectrum(spec, out, corner="slow_1p14V_85C"):
    text = (spec / "noise" / corner / "run.log").read_text()
    rows = re.findall(rf"(?m)^\d+\s+({NUMBER})\s+({NUMBER})\s*$", text.split("onoise_spectrum", 1)[1])
    if not rows:
        raise ValueError(f"{corner}: the noise log holds no spectrum")
    frequency, density = (np.array([float(row[k]) for row in rows]) for k in (0, 1))
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.loglog(frequency, density * 1e9)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("HG output noise (nV/rtHz)")
    axes.set_title(f"HG output noise density at {corner}, noise bench\ndrawn conveyor, replica, mirror and trim", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out / "noise_spectrum.png")


def pulses(spec, out, corner="typ_1p20V_27C"):
    text = (spec / "channel" / corner / "run.log").read_text()
    rows = re.findall(rf"(?m)^wave ({NUMBER}) ({NUMBER}) ({NUMBER})$", text)
    if not rows:
        raise ValueError(f"{corner}: the channel log holds no pulse samples")
    offset, high, low = (np.array([float(row[k]) for row in rows]) for k in range(3))
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(offset, high, marker=".", label="HG, 6.25 pC")
    axes.plot(offset, low, marker=".", label="LG, 50 pC")
    axes.set_xlabel("time from the pulse start (ns)")
    axes.set_ylabel("differential output (V)")
    axes.set_title(f"Full-scale pulse at each gain, {corner}, channel bench\ndrawn conveyor, replica, mirror and trim", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "pulses.png")


def main(build, out):
    spec, out = Path(build) / "spec", Path(out)
    out.mkdir(parents=True, exist_ok=True)
    linearity(spec, out)
    flatness(spec, out)
    trim(spec, out)
    gains(spec, out)
    trim_steps(spec, out)
    noise_spectrum(spec, out)
    pulses(spec, out)


if __name__ == "__main__":
    main(*sys.argv[1:3])
