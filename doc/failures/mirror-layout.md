# Mirror array: DRC and bench failures

**Via2 pairs at 0.21 um.** The wide tracks and spines first took two Via2 cuts 0.4 um apart, centre to centre, and
DRC reported 685 V2.b errors (0.22 um minimum space). The pairs are now 0.42 um apart. LVS matched the first build
as it was.

**Gains read from two operating points.** The first bench ran `op` twice and formed the gains afterwards, and
ngspice refused every expression, because the vectors of the first `op` belong to a plot that the second replaces.
The bench now runs one DC sweep and reads both ends of it.

**Leakage taken for compression.** With large-signal gains (output current over DRAIN current), the schematic gave
a ratio drift of 0.66% at slow_1p14V_85C and 0.11% at typical. At rest, LG carried about 60 nA more at slow hot than at
slow_1p14V_m20C for the same 100 uA of diode current, a constant that we take to be leakage of the 491 off dummy
cascodes and their junctions into LG (it was not separated further). The replica's subtraction and the trim's slopes
never see a constant, so the bench now takes incremental gains, and the schematic's drift is under 1e-5% at every
corner.

**Operating point.** At typ_1p20V_27C and both slow corners ngspice needs source stepping for this bench's operating
point, after both gmin steppings fail. Source stepping completes and no transient fallback is used.

**Extraction from a clean build.** `make layout` first called `signoff extract signoff/mirror.toml mirror`, which
refused to run once the configuration named `build/merged/mirror.spice` as its `extracted` netlist and that file did
not exist yet ("there is no file build/merged/mirror.spice"). With the file present, it copies that netlist rather
than Magic's. `make layout` now extracts through `layout/magic.toml`, which lists the mirror without the key.
