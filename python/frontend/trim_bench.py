"""Trim bench: the production trim at typical with the run's mismatch draw, then the code held at the run's corner.

signoff runs this once for each corner and sample, with SIGNOFF_HEADER (models, seed, temperature, supply) and
SIGNOFF_NETLIST (the cells). The typical header is the corner's own with the process sections, temperature and
supply swapped and the seed line kept, so both see the same mismatch draw.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

from . import trim
from .measure import MeasurementError, read_values

ROOT = Path(__file__).resolve().parents[2]
TYPICAL = {"temp": 27, "vdd": 1.2}
SECTIONS = [(r"\b(mos)_(ss|ff|tt|sf|fs)(_mismatch)?\b", r"\1_tt\3"), (r"\b(res|cap|hbt)_(wcs|bcs|typ)(_mismatch)?\b", r"\1_typ\3"),
            (r"\b(dio)_(ss|ff|tt)\b", r"\1_tt")]

# Each code has its own 700 ns slot in one transient: the pins switch at the start of the slot, the two pulses
# follow at 300 and 600 ns, each peak is taken against its own baseline, and the run stops 100 ns after the last.
# Against a 0.2 ns step, 1 ns moved no ratio by more than 0.014% (a twelfth of an LSB) and takes a quarter of the
# time. Slots of 500 ns moved the ratio by up to 0.04%, so they stay at 700 ns.
SLOT_NS, PULSES_NS, BASELINE_NS, WINDOW_NS, EDGE_NS, STEP_NS = 700, (300, 600), 50, 100, 1, 1

STIMULUS = """
.include {root}/circuits/channel.sp
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.1
xdut in outhg_p outhg_n outlg_p outlg_n b0 b1 b2 b3 b4 b5 vdd 0 channel

* PMT anode: triangular current pulled out of IN, 10 pF and 1 MOhm across it, 10 Ohm in series
ipmt anode 0 pwl(0 0 {pulses})
cpmt anode 0 10p
rpmt anode 0 1meg
rseries anode in 10

* ADC loads
cadc_hgp outhg_p 0 1.6p
cadc_hgn outhg_n 0 1.6p
cadc_lgp outlg_p 0 1.6p
cadc_lgn outlg_n 0 1.6p

* trim pins through 1 kOhm, 1 ns edges
{bits}

.option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-14
.save v(outhg_p) v(outhg_n) v(outlg_p) v(outlg_n)
"""


def pulse_points(codes, charges):
    points = []
    for slot in range(len(codes)):
        for delay, charge in zip(PULSES_NS, charges):
            start = slot * SLOT_NS + delay
            points.append(f"{start}n 0 {start + 4}n {charge / 20:g}m {start + 40}n 0")
    return " ".join(points)


def bit_sources(codes):
    lines = []
    for bit in range(6):
        levels = [code >> bit & 1 for code in codes]
        points = [f"0 {{{levels[0]}*vdd}}"]
        for slot in range(1, len(codes)):
            if levels[slot] != levels[slot - 1]:
                edge = slot * SLOT_NS
                points.append(f"{edge}n {{{levels[slot - 1]}*vdd}} {edge + EDGE_NS}n {{{levels[slot]}*vdd}}")
        lines.append(f"vbit{bit} drive{bit} 0 pwl({' '.join(points)} {len(codes) * SLOT_NS}n {{{levels[-1]}*vdd}})")
        lines.append(f"rbit{bit} drive{bit} b{bit} 1k")
    return "\n".join(lines)


def control(codes):
    stop = (len(codes) - 1) * SLOT_NS + PULSES_NS[-1] + 100
    lines = [".control", f"tran {STEP_NS}n {stop}n 0 {STEP_NS}n", "let hg = v(outhg_p) - v(outhg_n)", "let lg = v(outlg_p) - v(outlg_n)"]
    for slot, code in enumerate(codes):
        for gain in ("hg", "lg"):
            for index, delay in enumerate(PULSES_NS):
                start, name = slot * SLOT_NS + delay, f"c{code}_{gain}{index}"
                lines += [f"meas tran {name}_base avg {gain} from={start - BASELINE_NS}n to={start}n",
                          f"meas tran {name}_top max {gain} from={start}n to={start + WINDOW_NS}n",
                          f"let {name} = {name}_top - {name}_base", f'echo "{name} = $&{name}"']
    return "\n".join(lines + [".endc"])


def typical_header(text):
    for pattern, replacement in SECTIONS:
        text, count = re.subn(pattern, replacement, text)
        if count == 0 and not pattern.startswith(r"\b(dio"):
            raise RuntimeError(f"the header has no section matching {pattern}")
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {TYPICAL['temp']}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={TYPICAL['vdd']}", text)
    if temps != 1 or supplies != 1:
        raise RuntimeError("the header must set .temp and .param vdd exactly once")
    return text


def run_codes(header, netlist, folder, name, codes, charges=trim.CHARGES_PC):
    """One ngspice process and one transient, a slot per code with both charges. Returns a Reading per code."""
    deck = folder / f"{name}.sp"
    stimulus = STIMULUS.format(root=ROOT, pulses=pulse_points(codes, charges), bits=bit_sources(codes))
    deck.write_text(f"* trim {name}\n{header}\n.include {netlist}\n{stimulus}\n{control(codes)}\n.end\n")
    log = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*(error|.*failed!)|timestep too small", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed in {name}; see {log}")
    readings = []
    for code in codes:
        names = [f"c{code}_{gain}{index}" for gain in ("hg", "lg") for index in (0, 1)]
        values = read_values(done.stdout, names)
        readings.append(trim.Reading(code, tuple(charges), (values[names[0]], values[names[1]]), (values[names[2]], values[names[3]])))
    return readings


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner_header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = typical_header(corner_header)
    started = time.monotonic()
    passes, seen = iter(["search", "verify"]), {}

    # The verify pass also reads the mid code, for the untrimmed error at typical beside the corner's.
    def read(codes):
        name = next(passes)
        readings = run_codes(header, netlist, folder, name, list(codes) + [32] * (name == "verify" and 32 not in codes))
        seen.update((reading.code, reading) for reading in readings)
        return [seen[code] for code in codes]

    result = trim.trim(read)

    # At the typical corner the held and mid codes were just read by the verify pass on the same header.
    if header == corner_header:
        at_corner = seen
    else:
        at_corner = {reading.code: reading for reading in run_codes(corner_header, netlist, folder, "corner", list(dict.fromkeys([result.code, 32])))}
    held, middle = at_corner[result.code], at_corner[32]
    print(f"code = {result.code}")
    print(f"estimate = {result.estimate}")
    print(f"typ_trimmed_error_pct = {result.error_pct:.5f}")
    print(f"typ_untrimmed_error_pct = {trim.error_percent(seen[32].ratio):.5f}")
    print(f"untrimmed_error_pct = {trim.error_percent(middle.ratio):.5f}")
    print(f"ratio_error_pct = {trim.error_percent(held.ratio):.5f}")
    print(f"trim_seconds = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (trim.TrimError, MeasurementError, RuntimeError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
