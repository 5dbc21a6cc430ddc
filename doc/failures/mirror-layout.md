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

**Ratio moved by the cascode-source wiring.** With the extracted mirror, the trim bench put the HG/LG ratio about 2%
above the schematic's at typical and another 0.5 to 0.7% higher at slow_1p14V_m20C. Every net then ran on a full-width
Metal3 track over all 13 rows, so LGS, the node between the 45 LG fingers and their cascodes, carried as much track as
HGS did for 380 fingers. LG carries an eighth of HG's current, so the same wire gives the LG cascode a much slower
pole than the HG one. The LGS and HGS tracks were also 0.23 um apart, the DRAIN track ran next to HG, and the HG and
LG tracks ran over the drain strap of every diode unit.

The wiring was redrawn without touching the units, the plan, the VDD feed or the ports. LGS is now a branch in each row
that holds LG units, from the units to a Metal4 trunk at the centre, and has no spines. The array's LG units reach two
Metal4 trunks one slot either side of the centre, which continue to the LG dummy rows, so LG has no track on the other
rows. Every drain strap covers only the height of its own net's track. A 0.2 um VDD track separates DRAIN from HG, and
a Metal2 VDD line separates the DRAIN and LG spines. The table gives the wire capacitance of each net in
build/merged/mirror.spice in fF (the sum of the C elements on the net, from `python3 layout/wirecap.py`), before and
after:

| Net | Before | After |
|---|---:|---:|
| lgs (45 fingers) | 929 (20.6 a finger) | 150 (3.3 a finger) |
| hgs (380 fingers) | 1523 (4.0 a finger) | 1145 (3.0 a finger) |
| diode (760 fingers) | 1651 (2.2 a finger) | 1506 (2.0 a finger) |
| DRAIN | 2683 | 2569 |
| HG | 1103 | 1027 |
| LG | 1221 | 649 |
| VCP | 1642 | 1547 |
| DRAIN to HG | 351.5 | 32.5 |
| DRAIN to LG | 90.2 | 8.2 |
| HG to LG | 302.2 | 53.0 |
| hgs to lgs | 478.3 | 52.4 |

LGS now has 1.11 times the capacitance per finger of HGS. DRAIN couples to LG a quarter as much as to HG rather than
an eighth. Most of both is the DRAIN track over the Metal1 drain columns of each HG or LG cascode, which goes with the
unit count, and the rest on LG is its branches and trunks crossing the DRAIN tracks. `signoff run
signoff/mirror.toml` passes DRC, LVS, the mirror_gain row and the planted fault with this wiring.

The trim bench was run without mismatch samples (`signoff sim signoff/frontend.toml trim --corner CORNER --samples
0`), on the schematic and on both extractions. The untrimmed ratio error is in %, and the last column is the error left
at slow_1p14V_m20C with the code trimmed at typical:

| Netlist | typ_1p20V_27C | slow_1p14V_m20C | slow_1p14V_m20C after the typical trim |
|---|---:|---:|---:|
| schematic | 0.148 | 0.141 | -0.024 |
| extraction, before | 2.479 | 3.075 | 0.528 |
| extraction, after | 0.158 | 0.441 | 0.269 |

The offset at typical is gone, but about half of the shift with the corner is still there. To find where it comes
from, the same bench was run at slow_1p14V_m20C on copies of the merged netlist with some capacitances changed (these
are not layouts):

| Change to the merged netlist | After the typical trim (%) |
|---|---:|
| none | 0.269 |
| DRAIN to LG cut to 3.9 fF (an eighth of DRAIN to HG) | 0.267 |
| every DRAIN capacitance removed | 0.272 |
| lgs scaled to 3.0 fF a finger, as hgs | 0.257 |
| 15 fF from FEED to VDD | 0.286 |
| every capacitance on diode, hgs and lgs removed | 0.056 |
| diode capacitance scaled by 1.52 | 0.502 |

So the rest of the shift follows the capacitance of the diode node (2.0 fF a finger) rather than the balance of lgs
and hgs or the coupling to DRAIN, and it is still open. The full trim bench with mismatch samples was not run.

## Ratio flatness on the redrawn wiring

The clean-clone run of the redrawn mirror (the whole `signoff run signoff/frontend.toml` of commit 9bbcba1) read a
ratio flatness of 0.412% at typ_1p20V_27C against the specification's 0.3%, where the first drawing had read 0.051%.
With the drawn trim added it read 0.576%. Two causes were found, one in the bench and one in the wiring.

**The first pulse sat on a settling baseline.** The trim pins of the shared bench fixture rose 10 ns into each run,
so the operating point was solved at code 0 and the channel then settled to code 32. Before the first pulse at 300
ns, HG's negative output was still about 30 uV from its later rest on the schematic and on the drawn mirror alike, and
with the drawn trim the HG baseline read 9.001 mV before the first pulse and 8.777 mV before the second. The 0.2 pC
point (a peak of 8.8 mV) lost about 0.3% with the drawn trim. The
pins are now static from the operating point on, which also puts the AC benches (noise, stability) at code 32 rather
than code 0.

**LG picked up more of VCP than its share.** VCP dips by 1.0 mV at 0.2 pC and by 13.5 mV at 5 pC at typical (a probe
of the flatness bench), because the diode cascodes' gate-drain capacitance follows the mirror gate. The dip is
compressive, so any coupling from VCP that is not in proportion to the finger count bends the ratio. The cascodes'
own capacitance is in proportion, but the wiring gave HG 140 fF and LG 50 fF, where an eighth of HG's would be 17.5
fF: the LG track ran 0.28 um from the VCP track over the cascode gates. Copies of the merged netlist with single
capacitances removed (these are not layouts) gave the following flatness at typical, with the old fixture:

| Change to the merged mirror netlist | Flatness (%) |
|---|---:|
| none | 0.412 |
| LG to VCP removed (50 fF) | 0.209 |
| HG to LG removed (53 fF) | 0.372 |
| LG to VDD removed (510 fF) | 0.420 |
| every capacitance on LG removed | 0.125 |
| 50 pF from VCP to VDD added at the top level | 0.212 |

The HG and LG tracks of every row have changed places, so LG runs next to the VDD shield and HG next to VCP. HG to VCP
is now 454 fF and LG to VCP 9.6 fF. A narrower LG track in its old place (0.4 um, 0.48 um from VCP) still left 27 fF.
With the swapped tracks and static pins the flatness reads 0.046% at typ_1p20V_27C (`signoff sim
signoff/frontend.toml flatness --corner typ_1p20V_27C`, drawn conveyor, replica, mirror and trim), and the HG noise
3.29 fC at slow_1p14V_85C (3.33 before). `signoff run signoff/mirror.toml` passes DRC, LVS, its row and its fault
with the new tracks.

## HGN and LGN twins

**Shields too close to the inputs.** The first drawing of the twins kept the 9.9 um row and fitted DRAIN, HG, HGN, LG,
LGN, their five VDD shields and VCP into the 4 um band of the cascodes, every track 0.21 um from its shield, with
every spine running the full height of the cell. HG's wire capacitance rose from 1027 to 1509 fF, almost all of it
to VDD (1332 fF), and the conductance bench read 2.30 pF on HG at typ_1p20V_27C against 1.80 pF before, which
would cost the HG noise what the balance wins. DRAIN now runs over VCP and the diode cascodes reach it by Metal2 stubs,
which frees the band for 0.35 um between HG, HGN and their shields. The row grew to 10.9 um and each spine ends at
its last track. HG carries 979 fF of wire and 1.77 pF in all.

**Dummy counts taken from the schematic.** With the schematic's 491 off cascodes on LG and 557 on each twin, the
first extracted core read HG 2.30, LG 1.88, HGN 2.75 and LGN 1.86 pF (spread 0.89 pF), and after the wiring fix above
still 0.52 pF, because HGN's twin tracks already carry HG's wiring. One step of the counts on the extracted core gave
2.1 fF for each off cascode with its share of strap, and the next step (454, 342 and 525) brought the spread to
0.006 pF at typical and at most 0.026 pF at the other corners.

**Planted fault hit the FEED exit.** The fault's unit at column 4 of the centre row became a diode unit in the new
plan, and the centre row now refuses LG units because its LGS track carries FEED, so the patched build stopped
with an assertion instead of reaching LVS, and `signoff run` counted it as no catch. The fault now turns the HG unit
at column 2 of the row above the centre into an LG unit, and LVS refuses it.

**Cascode-source capacitance per finger.** The diode, HGS and LGS tracks of the first drawing were 0.32 um wide and
0.23 um apart, so the diode and HGS tracks coupled 481 fF to each other, which counts twice as much per finger on
HGS as on the diode. With HGS and LGS narrowed to 0.2 um and set 0.34 um and 0.4 um from their neighbours, the nodes
carry 1.76 (diode), 2.51 (hgs) and 3.74 (lgs) fF a finger, against 1.98, 3.00 and 3.35 before. The LG branches
are longer now that LG units sit farther out, which raised lgs. The three are not equal yet. Raising the diode to
meet the others was not tried, because a copy of the merged netlist with the diode capacitance scaled by 1.52 had
moved the slow-cold residual from 0.269 to 0.502% (see Ratio moved by the cascode-source wiring). On this drawing,
with the conveyor, mirror, trim and replica all drawn, the trim bench at slow_1p14V_m20C (`signoff sim
signoff/frontend.toml trim --corner slow_1p14V_m20C --samples 0`) reads a residual of 0.126% with the code trimmed at
typical (code 34) and 0.275% untrimmed at typical.

## Cascode-source wiring on Metal5

**Equal capacitance per finger was not kept.** With the twins, the cascode-source nodes carry 1.76 (diode), 2.51
(hgs) and 3.74 (lgs) fF of wiring a finger. Most of the gap is track length: a diode unit shares its row's DIODE
track with about eleven others, an HG unit its HGS track with about five, and an LG branch runs 5.3 slots on average
to the trunk at the centre. In the same Metal3 band, HGS also took 321 fF of coupling to DIODE. Two drawings moved
the copies' sources off that band:

- HGS and LGS on Metal5 over the Metal4 VDD straps. Each HG or LG unit rises at its column 4 from the drain strap
  through Via2, Via3 and Via4 on pads of the minimum area, in a 1.0 by 0.8 um hole in the strap over it. HGS is a
  0.2 um Metal5 track across each row, joined by 0.2 um Metal5 spines at both sides. LGS is a Metal5 branch in each
  row with LG units, joined by Via4 to the Metal4 trunk at the centre. With the LGS branch at the height of its
  strap, 0.4 um from HGS, hgs and lgs coupled by 51 fF. A jog up to a lane 4.5 um above the finger group cut that to
  10 fF.
- LGS alone on Metal5, in the same way, with HGS back on its Metal3 track.

Wire capacitance in build/merged/mirror.spice (`python3 layout/wirecap.py`), in fF:

| Net or pair | Metal3 (kept) | HGS and LGS on Metal5 | LGS on Metal5 |
|---|---:|---:|---:|
| diode | 1334 (1.76 a finger) | 1146 (1.51 a finger) | 1334 (1.75 a finger) |
| hgs | 952 (2.51 a finger) | 700 (1.84 a finger) | 929 (2.45 a finger) |
| lgs | 168 (3.74 a finger) | 118 (2.63 a finger) | 121 (2.70 a finger) |
| diode to hgs | 320.9 | 29.4 | 321.1 |
| hgs to lgs | 46.4 | 10.3 | 2.6 |
| HG to VCP | 54.0 | 54.0 | 54.0 |

HG, HGN, LG and LGN kept their wiring within 1 fF in both drawings. What is left on lgs in the Metal5 drawing is
mostly its branches over the Metal4 VDD straps (67 fF to VDD), so two LGS trunks or a higher metal would be needed to
go further.

The trim bench without mismatch (`signoff sim signoff/frontend.toml trim --corner CORNER --samples 0`, conveyor,
mirror, trim and replica extracted) gave, in %:

| Drawing | Typical, trimmed (code) | slow_1p14V_m20C | slow_1p14V_85C | fast_1p26V_m20C |
|---|---:|---:|---:|---:|
| Metal3 (kept) | -0.012 (34) | 0.150 | 0.085 | -0.142 |
| HGS and LGS on Metal5 | 0.022 (34) | 0.075 | 0.213 | -0.053 |
| LGS on Metal5 | 0.071 (33) | not run | 0.173 | not run |

The Metal3 figures come from a clean copy of commit cc08e32. Its slow_1p14V_m20C figure is 0.150% where the note
under HGN and LGN twins gives 0.126%, because the cells around the mirror have changed since. Taking the Metal3
tracks off both copies cut the cold corners' residual but more than doubled the hot one, so the worst corner went
from 0.150 to 0.213%. Untrimmed, slow_1p14V_m20C sits 0.164% above typical with the Metal3 tracks and 0.053% with
both sources on Metal5, while slow_1p14V_85C sits 0.102% above typical with the Metal3 tracks, 0.183% with both
sources on Metal5 and 0.108% with LGS alone, so removing the 290 fF between diode and hgs is what moved the hot corner, and lowering lgs by itself
changed nothing there. The LGS-only drawing lost by its typical code step instead (33 rather than 34 leaves 0.071%),
which the trim bench figure carries to every corner. Both drawings were dropped and the Metal3 tracks stay.

The trim bench's figure adds the typical code step, up to half an LSB (about 0.06%), to the corner shift, so two
drawings with the same shift can differ by 0.1% in it. We compared untrimmed shifts against typical as well. The
bench with mismatch samples was not run on either drawing.

## Trimmed ratio at the slow corners

**Slow cold above 0.3% once the twins were in.** With the twins, the new shaper and 10 fF of route on FEED, the trim
bench with its ten mismatch samples (`signoff sim signoff/frontend.toml trim --corner CORNER`, conveyor, mirror, trim
and replica extracted, at the merge of the shaper rework) read a worst sample of 0.343% at slow_1p14V_m20C, 0.221%
at slow_1p14V_85C and -0.217% at fast_1p26V_m20C. Before the shaper rework, slow cold had read 0.448%. The spread
follows the code: the samples trimmed to high codes sat highest at slow cold.

**What moves it.** Runs without mismatch (`--samples 0`) at slow_1p14V_m20C, on copies of the project, give the
untrimmed ratio's offset from typical:

| Copy | Offset at slow cold (%) |
|---|---:|
| every cell from its schematic | 0.045 |
| only the trim drawn | 0.066 |
| only the mirror drawn | 0.171 |
| only the mirror, its lgs wiring removed | 0.123 |
| only the mirror, its hgs wiring removed | 0.082 |
| only the mirror, its diode wiring removed | 0.036 |
| only the mirror, hgs and lgs scaled to the diode's per-finger figure | 0.127 |
| only the mirror, the diode to hgs coupling moved to VDD at both ends | 0.015 |
| only the mirror, the diode to DRAIN coupling moved to VDD at both ends | 0.191 |

So the mirror's share came from the 321 fF between the DIODE and HGS tracks, not from unequal capacitance per finger.
The same coupling works the other way at slow hot. Keeping a fraction of it (the rest moved to VDD) in copies of the
whole drawn core, without mismatch:

| Coupling kept | slow_1p14V_m20C | slow_1p14V_85C | fast_1p26V_m20C |
|---|---:|---:|---:|
| all of it | 0.155 | 0.144 | -0.077 |
| half | 0.101 | 0.180 | -0.079 |
| a quarter | 0.076 | 0.199 | -0.079 |
| none | 0.051 | 0.216 | -0.080 |

These are the untrimmed offsets from typical in %. FEED works on the hot corner alone: 100 fF more on FEED moved the
schematic's slow-hot offset from 0.100 to 0.190% and the drawn core's slow-cold offset by -0.007%.

**Fix.** A VDD shield between the DIODE and HGS tracks, with HGS and LGS moved up to make room. Shielded in all rows
but the outermost at each edge, 57 fF was left and the mismatch samples read 0.202% at slow cold, 0.311% at slow hot
and -0.193% at fast cold. Shielded in all but the two outermost rows at each edge, 80 fF is left and they read 0.217%,
0.239% and -0.232%, with -0.076 to 0.045% at typical, so that drawing stays.
