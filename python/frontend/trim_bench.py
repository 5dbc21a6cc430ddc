"""Trim bench: the production trim at typical with the run's mismatch draw, then the code held at the run's corner.

signoff runs this once for each corner and sample, with SIGNOFF_HEADER (models, seed, temperature, supply) and
SIGNOFF_NETLIST (the cells). The typical header is the corner's own with the process sections, temperature and
supply swapped and the seed line kept, so both see the same mismatch draw.
"""

import os
import re
import resource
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

# Each code has its own slot in one transient. The pins switch at the start of the slot, the two pulses follow
# SETTLE_NS and SETTLE_NS + GAP_NS later, each peak is taken against its own baseline, and the next slot starts
# WINDOW_NS after the second pulse. The first slot starts from the operating point and needs no settling.
# Against the earlier 300 ns of settling, 300 ns between the pulses and 100 ns windows, these moved no printed
# ratio at typical by more than 0.009% (a twentieth of an LSB). Settling for 150 ns moved it by 0.026%, and 200 ns
# between the pulses by 0.010%. Peaks come 33 to 51 ns after the pulse starts, from fast cold to slow hot.
# Against a 0.2 ns step, 1 ns moved no ratio by more than 0.014%, while 2 ns moves it by up to 0.06% and
# reltol=1e-4 by up to 0.021%.
FIRST_NS, SETTLE_NS, GAP_NS, BASELINE_NS, WINDOW_NS, EDGE_NS, STEP_NS = 60, 200, 250, 50, 70, 1, 1

# The pins settle more slowly at slow hot, where 200 ns moved the mid code's ratio by 0.025%. The corner's
# transient has a single switch, so it keeps 300 ns.
CORNER_SETTLE_NS = 300

# The transient halts at the end of each read and resumes once the next codes are known. Every slot and pulse is
# laid out when the deck is written, and a resume only alters the levels of the pin sources. ngspice takes its
# breakpoints from the PWL corners as it reaches them, so corners added by an alter would be stepped over.
STOP_NS = 100_000

# The channel's operating point never converges by plain Newton, so it goes straight to gmin stepping, in steps of
# 3 rather than 10. That takes about a quarter fewer iterations to the same solution (within 5 nV at every corner).
STIMULUS = """
.include {root}/circuits/channel.sp
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.1
xdut in outhg_p outhg_n outlg_p outlg_n b0 b1 b2 b3 b4 b5 vdd 0 channel

* PMT anode: triangular current pulled out of IN, 10 pF and 1 MOhm across it, 10 Ohm in series
ipmt anode 0 pwl({pulses})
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

.option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-14 noopiter gminfactor=3
.save v(outhg_p) v(outhg_n) v(outlg_p) v(outlg_n)
"""

# a transient operating point leaves the bias loop wherever the ramp put it
FAILURE = re.compile(r"(?im)^\s*(error|.*failed!)|timestep too small|aborted|transient op")


def schedule(count, settle=SETTLE_NS):
    """Pin switch, the two pulses and the end of each slot (ns)."""
    slots, switch, first = [], 0, FIRST_NS
    for _ in range(count):
        pulses = (first, first + GAP_NS)
        slots.append((switch, pulses, pulses[1] + WINDOW_NS))
        switch = pulses[1] + WINDOW_NS
        first = switch + settle
    return slots


class Session:
    """One ngspice process and one transient of a given number of slots, read a few codes at a time."""

    def __init__(self, header, netlist, folder, name, slots, settle=SETTLE_NS, charges=trim.CHARGES_PC):
        self.header, self.netlist, self.folder, self.name, self.charges = header, netlist, folder, name, charges
        supplies = re.findall(r"(?m)^\.param vdd=(\S+)", header)
        if len(supplies) != 1:
            raise RuntimeError("the header must set .param vdd exactly once")
        self.vdd = float(supplies[0])
        self.slots, self.codes, self.process, self.transcript = schedule(slots, settle), [], None, []

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if self.process:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=30)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
            self.process.stdout.close()
        (self.folder / f"{self.name}.log").write_text("".join(self.transcript))

    def read(self, codes):
        """Readings for codes, in order, each from the next slot."""
        first = len(self.codes)
        if first + len(codes) > len(self.slots):
            raise RuntimeError(f"{self.name} has {len(self.slots)} slots, and {first + len(codes)} codes were asked for")
        self.codes += codes
        end = self.slots[len(self.codes) - 1][2]

        if self.process is None:
            self._start()
            self._command(f"stop when time = {end}n")
            self._halted(self._command(f"tran {STEP_NS}n {STOP_NS}n 0 {STEP_NS}n"), end)
        else:
            for bit, points in enumerate(self.pin_points()):
                self._command(f"alter @vbit{bit}[pwl] = [ {points} ]")
            self._command("delete all")
            self._command(f"stop when time = {end}n")
            self._halted(self._command("resume"), end)
        return self._measure(range(first, len(self.codes)))

    def anode_points(self):
        points = []
        for _, pulses, _ in self.slots:
            for start, charge in zip(pulses, self.charges):
                points.append(f"{start}n 0 {start + 4}n {charge / 20:g}m {start + 40}n 0")
        return " ".join(points)

    def pin_points(self):
        """PWL points of each pin, with both corners of an edge at every slot. Slots not yet read hold the last code."""
        codes = self.codes + self.codes[-1:] * (len(self.slots) - len(self.codes))
        for bit in range(6):
            levels = [(code >> bit & 1) * self.vdd for code in codes]
            points = [f"0 {levels[0]:g}"]
            for index in range(1, len(self.slots)):
                edge = self.slots[index][0]
                points.append(f"{edge}n {levels[index - 1]:g} {edge + EDGE_NS}n {levels[index]:g}")
            yield " ".join(points)

    def _start(self):
        bits = []
        for bit, points in enumerate(self.pin_points()):
            bits += [f"vbit{bit} drive{bit} 0 pwl({points})", f"rbit{bit} drive{bit} b{bit} 1k"]
        stimulus = STIMULUS.format(root=ROOT, pulses=self.anode_points(), bits="\n".join(bits))
        deck = self.folder / f"{self.name}.sp"
        deck.write_text(f"* trim {self.name}\n{self.header}\n.include {self.netlist}\n{stimulus}\n.end\n")
        self.process = subprocess.Popen(["ngspice", "-p", deck.name], cwd=self.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def _command(self, line):
        """Send one command and return what ngspice printed for it. A marker echoed after it ends the reply."""
        marker = "trim bench: command done"
        try:
            self.process.stdin.write(f"{line}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise RuntimeError(f"ngspice ended before '{line[:60]}' in {self.name}; see {self.folder / self.name}.log")
        reply = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                self.transcript += reply
                raise RuntimeError(f"ngspice ended during '{line[:60]}' in {self.name}; see {self.folder / self.name}.log")
            if text.strip() == marker:
                break
            reply.append(text)
        self.transcript += reply
        if FAILURE.search("".join(reply)):
            raise RuntimeError(f"ngspice failed in {self.name}; see {self.folder / self.name}.log")
        return "".join(reply)

    def _halted(self, reply, end):
        if "condition met: stop" not in reply:
            raise RuntimeError(f"the transient in {self.name} did not halt at {end} ns")
        self._command("let reached = time[length(time) - 1]")
        reached = read_values(self._command('echo "reached = $&reached"'), ["reached"])["reached"]
        if reached < end * 1e-9 * (1 - 1e-9):
            raise RuntimeError(f"the transient in {self.name} halted at {reached:g} s, before {end} ns")

    def _measure(self, indices):
        self._command("let hg = v(outhg_p) - v(outhg_n)")
        self._command("let lg = v(outlg_p) - v(outlg_n)")
        readings = []
        for index in indices:
            names = []
            for gain in ("hg", "lg"):
                for pulse, start in enumerate(self.slots[index][1]):
                    name = f"s{index}_{gain}{pulse}"
                    self._command(f"meas tran {name}_base avg {gain} from={start - BASELINE_NS}n to={start}n")
                    self._command(f"meas tran {name}_top max {gain} from={start}n to={start + WINDOW_NS}n")
                    self._command(f"let {name} = {name}_top - {name}_base")
                    names.append(name)
            values = read_values("".join(self._command(f'echo "{name} = $&{name}"') for name in names), names)
            high, low = (values[names[0]], values[names[1]]), (values[names[2]], values[names[3]])
            readings.append(trim.Reading(self.codes[index], tuple(self.charges), high, low))
        return readings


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


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner_header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = typical_header(corner_header)
    started = time.monotonic()
    seen = {}

    # search and verify share one transient at typical, and the verify also reads the mid code, for the untrimmed
    # error at typical beside the corner's
    with Session(header, netlist, folder, "typical", len(trim.SEARCH_CODES) + 4) as session:
        def read(codes):
            readings = session.read(list(codes) + [32] * (bool(seen) and 32 not in codes))
            seen.update((reading.code, reading) for reading in readings)
            return [seen[code] for code in codes]

        result = trim.trim(read)

    # At the typical corner the held and mid codes were just read by the verify on the same header.
    if header == corner_header:
        at_corner = seen
    else:
        codes = list(dict.fromkeys([result.code, 32]))
        with Session(corner_header, netlist, folder, "corner", len(codes), CORNER_SETTLE_NS) as session:
            at_corner = {reading.code: reading for reading in session.read(codes)}
    held, middle = at_corner[result.code], at_corner[32]
    print(f"code = {result.code}")
    print(f"estimate = {result.estimate}")
    print(f"typ_trimmed_error_pct = {result.error_pct:.5f}")
    print(f"typ_untrimmed_error_pct = {trim.error_percent(seen[32].ratio):.5f}")
    print(f"untrimmed_error_pct = {trim.error_percent(middle.ratio):.5f}")
    print(f"ratio_error_pct = {trim.error_percent(held.ratio):.5f}")
    print(f"drift_pct = {trim.drift_percent(held, seen[result.code]):.5f}")
    for code, reading in seen.items():
        print(f"typ_ratio_code_{code} = {reading.ratio:.6f}")
    print(f"trim_seconds = {time.monotonic() - started:.1f}")
    print(f"trim_cpu_seconds = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (trim.TrimError, MeasurementError, RuntimeError, KeyError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
