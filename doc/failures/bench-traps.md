# Bench traps met on the way

- **Measures on expressions.** `.meas ... par('v(a)-v(b)')` builds a hidden vector that `.save` does not keep, so the
  first channel bench failed with "no such vector". Every bench now forms its differences with `let` in `.control`.
- **`.save` and `.noise`.** A `.save` line in the noise bench left the noise analysis with no data. The noise bench
  saves everything.
- **Noise sources.** With a summary count, ngspice prints each device's sources by name and also a bare name whose
  value is no part of the total (larger than the total itself). The named sources add up to the total in quadrature,
  so `frontend.post` ranks those alone.
- **Parallel `signoff sim`.** Two runs of one bench share a build folder and overwrite each other. Runs were kept one
  bench at a time.
- **PWL corners added while a transient is halted.** ngspice sets the next breakpoint of a PWL source only when it
  reaches the previous corner, so corners that an `alter` adds to a halted transient are stepped over. In the trim
  bench this moved the verify readings by up to 0.1% (0.009% in the ratio) against the same schedule run without a
  halt. The bench now writes both corners of every pin edge into the deck at every slot and alters only the levels,
  and then a halted run prints the same measures as a straight one, digit for digit.
- **Source stepping at slow cold.** Skipping gmin stepping (`gminsteps=0`) made the channel's operating point three
  times cheaper at typical, but at slow_1p14V_m20C source stepping failed and ngspice fell back to a transient
  operating point without an error, with a conveyor node 0.7 mV away from the gmin-stepping solution. The trim
  bench keeps gmin stepping and fails a run whose log shows a transient operating point.

**Flatness operating point at code 32.** Once the trim pins were static from the operating point, the flatness bench
solved its operating point at code 32 instead of code 0. At its tolerance (reltol 1e-6) both gmin steppings and
source stepping then failed on the drawn core at typical, and ngspice fell back to a transient operating point
(signoff noted it). The same netlist at code 0, or with reltol 1e-5, converged by dynamic gmin stepping. The bench
now steps gmin by factors of 3 (`gminfactor=3`), which completes. This is a numerical limit of the stepping at
that tolerance, not a floating node, so the circuit was left as it is.

**A bench that named a device of a drawn cell.** The conductance bench checked drain junctions on
`n.xcore.xtrim.xlg5`, a device of the trim's schematic. Once the trim was simulated from its merged extraction that
device no longer existed, and the whole run failed input_conductance at every corner with "no such device". The check
now reads a device of the bias block, which stays a schematic. No bench names a device inside a drawn cell.

**Merging netlists with resistors.** `layout/merge.py` took every line with six or more words as a MOS finger, so
the conveyor's and replica's rsil segments would have been read as transistors, and its merged devices were named
X0, X1 and so on, the names Magic had given some rsil segments. It now merges only sg13_lv MOS lines, leaves the rest
as extracted and names merged devices Xmerged0, Xmerged1 and so on. This was found by reading the merged replica
netlist before any bench ran on it.
