# Layout of the core

The conveyor, the replica, the mirror and the trim are drawn by one klayout.db script, `layout/core.py`, from the
kit's PCells (nmos, pmos, rsil, ntap1 and ptap1 of the SG13_dev library) and wired with plain rectangles, on Metal1
and Metal2 in the small cells and up to Metal4 in the mirror and the trim. `make layout` writes
`build/layout/conveyor.gds`, `replica.gds`, `mirror.gds` and `trim.gds`, then extracts the mirror and the trim and
merges their fingers (see Extraction and device counts), in about 15 s. Nothing is committed from build/.

## How a device is wired

Every transistor of the conveyor and the replica is one nmos PCell with all its fingers. The PCell leaves each contact column and each gate stripe on
its own, so the script joins them the same way everywhere:

- the gate stripes by a poly bar just above the active area, contacted along its length to a Metal1 bar,
- the even contact columns by a Metal1 bar under the device (the sources in every device here),
- the odd columns through Via1 to a Metal2 strap across the middle of the fingers (the drains).

So a gate is always the Metal1 bar on top of its device, and a drain is always Metal2. Via1 cuts in a column share one
Metal1 and one Metal2 enclosure, because separate enclosures leave notches under the 0.18 um Metal1 rule at the
0.51 um finger pitch of a 0.13 um device.

Resistors are rsil PCells drawn as serial segments of 71.43 um, the same in both cells. LVS adds up the segments'
lengths, so the total is drawn exactly as in the schematic. The model adds a head of 4.5 Ohm um / w at each end of a
segment, which makes the drawn resistor a little higher than the schematic's single piece:

| Resistor | Schematic | Drawn | Added by the heads |
|---|---|---|---|
| conveyor degeneration | 1u x 142.86u, 1 kOhm | 2 segments | 9 Ohm (0.9%) |
| replica HG degeneration | 1u x 285.71u, 2 kOhm | 4 segments | 27 Ohm (1.4%) |
| replica LG degeneration | 0.5u x 1142.86u, 16 kOhm | 16 segments | 270 Ohm (1.7%) |

Each cell ties the substrate inside itself with ptap1 rows on Metal1, which is the VSS port. Every part of every
active area lies within 20 um of a tie of its own kind: N+ outside the n-well of a substrate tie (LU.b), P+ in the
n-well of a well tie (LU.a). `python3 -m frontend.ties build/layout/*.gds` prints the parts beyond 20 um. It judges
each part of an active area, where the kit's deck judges each shape as a whole and passes a long device tied at one
end; a Python test runs it on the four drawn cells and finds none. Every coordinate is on the 5 nm grid, so a finger
width such as 87.5u / 9 is taken down to 9.72 um, as the PCell does.

## Conveyor

The bias sink (16 fingers of 6.25u/1u) is placed at the bottom and the common-gate device (20 fingers of 5.5u/0.13u)
above it. IN runs on a Metal2 spine from the sink's drain strap to the common-gate source bar. The degeneration stands
to the right of the devices, fed from the sink's source bar, and its far end drops to the tie row. Ties run along the
bottom and the left side.

| Port | Layer | Where |
|---|---|---|
| IN | Metal1 | source bar under the common-gate device |
| DRAIN | Metal2 | drain strap across the common-gate fingers |
| VG | Metal1 | gate bar over the common-gate device |
| VBN | Metal1 | gate bar over the sink, between the two devices |
| VSS | Metal1 | tie along the left side |

## Replica

The sinks are in the bottom row, all of the conveyor sink's own 6.25u/1u finger: the HG sink as two groups of four
fingers with the single LG finger between them, so the two sinks share a centroid. The HG sources are joined on a bar below the LG source, and LGS leaves the row on Metal2 under it.
The cascodes are in the row above (HG 10 fingers of 10u/2u, LG one 12.5u/2u finger, then the off dummy of 9 fingers of
9.72u/2u), with the dummy's drains on the LG strap. HGC rises straight from the sink strap to the HG cascode's source
bar, and LGC crosses to the LG cascode on Metal1 in the channel between the rows. A third row holds the twins of the
shaper inputs, two off cascodes of the HG cascode's geometry (10 fingers of 10u/2u each) with their drains on HGN and
LGN and their gates and sources on the tie ring, so each shaper's two inputs see the same NMOS drain. The devices sit
in a closed tie ring with a tie row across it between the cascodes and the twins, broken where the taller LG cascode
and VCN's riser pass. Measured with `frontend.ties` on the GDS that `make layout-gds` draws, no active part of the
replica is more than 11.2 um from a tie; the ring alone would leave the middle of the cascode row 20.5 um from the
nearest. Both degeneration resistors stand outside the ring on the right, reached by HGS and LGS on Metal2.

| Port | Layer | Where |
|---|---|---|
| HG | Metal2 | drain strap across the HG cascode |
| LG | Metal2 | drain strap across the LG cascode and the dummy |
| HGN, LGN | Metal2 | drain strap across each twin |
| VBN | Metal1 | gate bar over the sinks |
| VCN | Metal1 | gate bar over the HG cascode, joined to the LG cascode's |
| VSS | Metal1 | left side of the tie ring |

Every sink of the conveyor, the replica and the VBN reference in the bias is built from one finger, 6.25u/1u at
6.25 uA, because in this kit a narrow finger carries less current per um than a wide one. When the replica's single
6.25u LG finger stood against 10u fingers everywhere else, it ran up to 11% under 6.25 uA at the cold corners.

## Mirror

The mirror is one array of 13 rows by 19 units. A unit is five 2u/1u fingers (one pmos PCell) with its five 4u/0.5u
cascode fingers in a second PCell right above it, so every finger has its own cascode beside it. The array holds 152
diode units, 76 HG, 9 LG, the FEED unit and 9 spare units, and the plan is point-symmetric about the FEED unit at
the centre (top row first):

```
DDHDDHDDHDDHDLDHDDH
DDHDSDHDDHDDHDDHDDH
DDHDDHDDHDDHDDHSDDH
DSHDDHDDHDDHDDHLDDH
DDHDDSHDLDHDDHDDHLD
DDHDDHDDHDDHDDHDDHS
HDDHDDHDDFDDHDDHDDH
LHDDHDDHDDHDDHDDHDD
DLHDDHDDHDLDHSDDHDD
HDDLHDDHDDHDDHDDHSD
HDDSHDDHDDHDDHDDHDD
HDDHDDHDDHDDHDLDHDD
HDDHDSDHDDHDDHDDHDD
```

Diode (D) and HG (H) units come in mirrored pairs, D D H along the upper half, so each row holds about the same share
of both. LG has an odd count, so six LG units are mirrored pairs and the other three form a triangle whose own
centroid is the centre. The mirror image of that triangle, and three more pairs, are spare units (S). Diode, HG, LG
and FEED therefore share one centroid exactly. The LG units are also placed so that their mean squared distance from
the centre matches that of the other kinds, which cancels a bowl-shaped gradient as well as a linear one. With the
unit pitch of 8.2 um by 10.9 um, `mirror_pattern()` gives a mean r² of 3663 um² for the diode, 3698 for HG and 3688
for LG (the earlier plan had 2079 for LG against 3480 for HG). No LG unit is in the centre row, which carries the FEED
exit. The FEED unit has no cascode, because its cascodes are the trim's split units.

A full row of unit dummies (19 units of the unit's own finger and cascode) lies directly under and over the array,
so the outer rows see the same neighbours as the inner ones. These dummies, the spare units and the two-finger
dummies at both ends of every row have gate, source and drain on VDD, and LVS drops them as shorted dummies.

### Input dummies

Each shaper holds its two inputs at VCM, so any capacitance difference between them turns the CM loop's error, VCP
and the supply into differential signal. The array sets HG's capacitance, and off 4u/0.5u cascodes (gate and source
on VDD) bring the other three inputs up to it: 454 on LG, 342 on HGN and 525 on LGN. They stand in rows of their own,
five under the array and five over it, from the array outwards LG, LGN, LG, LGN and HGN, each row with a 0.8 um
Metal3 track over its drains. The counts were set on the extracted core with the conductance bench
(`signoff sim signoff/frontend.toml conductance --corner CORNER` on the drawn conveyor, mirror, trim and replica).
In the `.ci/run` of commit 649a1b1:

| Corner | HG (pF) | LG (pF) | HGN (pF) | LGN (pF) | Spread (pF) | HG to HGN (fF) |
|---|---:|---:|---:|---:|---:|---:|
| typ_1p20V_27C | 1.771 | 1.777 | 1.777 | 1.777 | 0.006 | 3.9 |
| slow_1p14V_85C | 1.824 | 1.811 | 1.797 | 1.809 | 0.027 | 3.9 |
| slow_1p14V_m20C | 1.780 | 1.794 | 1.788 | 1.794 | 0.014 | 3.9 |
| fast_1p26V_m20C | 1.744 | 1.750 | 1.759 | 1.751 | 0.015 | 3.9 |

The spread stays well inside the 0.1 pF of the input_cap_balance row. An off cascode does not weigh what an on one
does, and HGN's twin tracks already carry as much wire as HG's, so the counts are not finger ratios.

### Wiring

Each row starts with an ntap1 strip under a VDD bar of Metal1 and Metal3, which ties the n-well to VDD in every row.
The finger sources drop to that bar, the finger drains go through Via1 to a Metal2 strap, and a Metal2 riser carries
them up to the source bar of the unit's own cascode. Horizontal Metal3 tracks run over the rows, and each unit drops
Via2 onto its own. From the bottom of a row:

| Track | Width (um) | Net | Rows |
|---|---:|---|---|
| DIODE | 0.32 | finger drain of diode units | every row |
| VDD shield | 0.2 | VDD | every row but the two outermost at each edge |
| HGS | 0.2 | finger drain of HG units | every row |
| LGS | 0.2 | finger drain of LG units | rows with LG units, from the unit to the centre |
| SENSE | 0.4 | DRAIN, gate side | every row |
| VDD shield | 0.2 | VDD | every row |
| LGN | 0.3 | twin of LG | rows with LG units, beside each LG branch |
| VDD shield | 0.2 | VDD | every row |
| LG | 0.3 | cascode drain of LG units | rows with LG units, from the unit to its LG trunk |
| VDD shield | 0.2 | VDD | every row |
| HGN | 0.3 | twin of HG | every row |
| VDD shield | 0.2 | VDD | every row |
| HG | 0.3 | cascode drain of HG units | every row |
| VDD shield | 0.2 | VDD | every row |
| VCP | 0.4 | cascode gates | every row |
| DRAIN | 0.38 | cascode drain of diode units | every row |

Every output and its twin lie between two VDD shields, under the same Metal4 VDD straps, and are as long as each
other, so HG and HGN (LG and LGN) see the same surroundings and only 3.9 fF (10 fF) of each other. HG and HGN keep
0.35 um from their shields, the others 0.21 um, because HG's wiring is what the other three inputs must match. DRAIN
runs over VCP, and the diode cascodes reach it by Metal2 stubs across their gate bars, so no input track lies next
to DRAIN or VCP. The Metal2 drain straps of a unit cover only the height of the unit's own track.

The full-width tracks land on vertical Metal2 spines, one per net on each side, so every row is fed from both ends.
From the array outwards the spines are DIODE, HGS, SENSE, VCP, HG, HGN, LG, LGN and DRAIN, with a 0.2 um VDD line
between every two from VCP on, and each spine is only as long as its tracks need. The diode current flows to DRAIN
through the DRAIN spines, while the finger gates hang on the SENSE spines, which carry no DC current. The two
networks join at one point, the middle of the DRAIN bus under the array, so the IR drop of the diode current never
reaches a gate.

LGS, LG and LGN are short branches rather than tracks. The LGS branches meet a Metal4 trunk at the centre of the
array. LG and LGN share the gap between Metal4 VDD straps one slot right of the centre for the upper half and one
slot left of it for the lower half, each trunk 0.56 um either side of a VDD line in the middle of the gap. Every LG
branch and its LGN twin run to the farther of the two trunks, so they have the same length. The trunks go on to the
input dummy rows, whose tracks reach the LG and LGN spines.

FEED leaves the centre unit on the LGS track of the centre row, which holds no LG unit, rises to Metal4 in the gap
one slot right of the centre and runs down that gap, which no LG trunk uses in the lower half, to a Metal3 pad under
the array. The bottom Metal4 VDD rail is cut there, so the route can go on to the trim.

VDD comes in on Metal1, Metal3 and Metal4 straps at both sides and on a 6 um Metal4 strap over every gap between
units, each stacked down to the VDD bar of every row. Every unit is then fed from the straps on its two sides, and the
source network is symmetric about both axes of the array.

The shield between DIODE and HGS is there for the trimmed ratio at the slow corners. The coupling between the two
nodes lifts the ratio at slow_1p14V_m20C and lowers it at slow_1p14V_85C against typical. Unshielded it was 321 fF,
and the worst trimmed sample at slow cold read 0.343%. Shielded in every row, slow hot moved the other way. With
the shield in all but the two outermost rows at each edge, 80 fF is left, and the trim bench with its ten mismatch
samples reads 0.217% at slow cold, 0.239% at slow hot and -0.232% at fast cold (the runs are in the failure notes on
the mirror array, under Trimmed ratio at the slow corners).

The wire capacitance of each net and pair in build/merged/mirror.spice (the sum of the C elements, from `python3
layout/wirecap.py`), against the drawing before the twins:

| Net or pair | Before (fF) | Now (fF) |
|---|---:|---:|
| HG | 1027 | 980 |
| HGN | | 1148 |
| LG | 649 | 829 |
| LGN | | 868 |
| FEED | 3 | 24 |
| diode (760 fingers) | 1506 (1.98 a finger) | 1430 (1.88 a finger) |
| hgs (380 fingers) | 1145 (3.00 a finger) | 1096 (2.88 a finger) |
| lgs (45 fingers) | 150 (3.35 a finger) | 215 (4.77 a finger) |
| HG to VCP | 454 | 54.0 |
| LG to VCP | 9.6 | 6.4 |
| HG to VDD | 288 | 803 |
| HGN to VDD | | 1101 |
| DRAIN to HG | 32.5 | 15.8 |
| DRAIN to HGN | | 8.1 |
| HG to LG | 53.0 | 0.9 |
| hgs to lgs | 52.4 | 70.7 |
| diode to hgs | 485 | 79.8 |

HG now couples to VCP within its finger share (380/45 of LG's 6.4 fF is 54 fF), and what is left of it is the HG
cascodes' own straps over their gates. HGN reaches 7.3 fF to VCP and 1.1 pF to VDD, more than HG, since its dummy
rows add their own tracks.

The capacitance per finger of the cascode-source nodes is not equal. Equal figures were not what the trimmed ratio
needed: in copies of the merged netlist, scaling hgs and lgs down to the diode's figure per finger left most of the
slow-cold shift, while the coupling between diode and hgs alone carried almost all of it. Moving HGS and LGS to
Metal5 over the VDD straps (1.84 and 2.63 fF a finger against 1.51 on the diode) cut the cold corners but raised
slow_1p14V_85C from 0.085 to 0.213% without mismatch (see the failure notes on the mirror array, Cascode-source
wiring on Metal5), so the sources stay on Metal3.

| Port | Layer | Where |
|---|---|---|
| VDD | Metal1 | left VDD strap |
| DRAIN | Metal3 | middle of the DRAIN bus under the array |
| HG, LG, HGN, LGN, VCP | Metal2 | left spine of each |
| FEED | Metal3 | pad at the end of the FEED exit, under the array |

![drawn mirror, diffusion, poly, Metal1 and Metal2](plots/mirror_array.png)

In the picture, the spare units are the ones without a Metal2 riser, and the centre unit has no cascode.
`make layout-picture` renders it from the GDS.

### Array measurement

LVS compares counts, so it cannot see where a unit sits. An HG and an LG unit that change places keep every count,
and both DRC and LVS pass. The placement is therefore measured from the GDS by
`python/frontend/array.py`. It extracts the PMOS devices and the nets over Metal1 to Metal5 with KLayout, names the
nets by the port labels, and finds every unit as a PCell of five 2u/1u fingers with a PCell of five 4u/0.5u cascodes
right above it. A unit whose cascode has its gate on VCP is a diode, HG or LG unit by the port on the cascode's
drain. The unit with FEED on its finger drain is the FEED unit, and a unit whose finger is all on VDD under an off
cascode is a spare. Each unit sits at the centre of its finger gates, and the array centre is the middle of the
bounding box of the diode, HG, LG and FEED units, so spares and dummy rows never move it. The measurement fails on a
unit that fits none of these kinds, and when the fingers of a kind in the GDS's own netlist, or in the netlist it is
given (the merged extraction in a sign-off run), differ from five times the units found.

For each kind it prints the count, the distance of the centroid from the array centre and the mean r² about it. These
figures are from the drawn layout of commit c7bfe72, written by `make layout-gds` and read by
`PYTHONPATH=python python3 -m frontend.array build/layout/mirror.gds circuits/mirror.sp`:

| Kind | Units | Centroid offset (um) | Mean r² (um²) |
|---|---|---|---|
| diode | 152 | 0.0000 | 3663.3 |
| HG | 76 | 0.0000 | 3697.6 |
| LG | 9 | 0.0000 | 3687.9 |
| FEED | 1 | 0.0000 | 0.0 |

The plan is point-symmetric, so every centroid falls on the centre, and LG's mean r² is within 0.26% of HG's. Before
LG was placed for it, the same measurement read 2079 um² for LG against 3480 um² for HG (40.26% short), because no
LG unit sat in the outer ring.

Two rows of `signoff/mirror.toml` judge the `array` bench:

| Row | Figure | Limit | Today |
|---|---|---|---|
| array_centroid | largest centroid offset of the four kinds (um) | 0.5 | 0 |
| array_moment | difference of LG's mean r² from HG's, in percent of HG's | 5 | 0.26 |

A linear gradient puts its slope times the distance between two centroids on their ratio. With every centroid within
0.5 um of the centre, two kinds are at most 1 um apart, which puts 10 ppm on the ratio under a gradient of 1% per mm.
Two neighbouring units of one row that change places move the LG centroid by 0.91 um, so even the smallest swap
fails the row. A bowl-shaped gradient puts its curvature times the difference of the mean r² on the ratio. Under a
bowl of 1% from the centre to the outermost units (r² of about 7900 um²), a difference of 5% of HG's moment puts
0.022% on the ratio, a fifth of the mirror_ratio_drift limit. The old plan's difference put 0.18% on it.

The planted fault `tests/faults/mirror_units_swapped.patch` swaps the LG unit in column 6 of the third row above the
centre with the HG unit to its left. `signoff run signoff/mirror.toml` at commit c7bfe72 passed DRC and LVS on the
swapped layout and caught the fault by array_centroid.

## Trim

The trim splits the FEED current of the mirror's five trim fingers between LG and DUMP. Its 127 split units
(63 towards LG, 63 towards DUMP and the spare) stand in one row, each unit its own pmos PCell of one finger, 1.44 um
apart, with two dummy units at each end whose gate, source and drain are tied to VDD. The schematic's unit of 0.3125u
(a finger cascode over 64) is off the 5 nm grid, and the PCell rounds it down, so every unit of `circuits/trim.sp`
is now 0.31u. The weights stay binary and only the current density of the split rises by 0.8%.

The row is placed from the centre outwards. The spare sits at the centre with bit 0's LG unit on its right and its
DUMP unit on its left. Every other bit has 2^k units in each half, spread evenly along the half, and the left half is
the mirror image of the right one, so the LG and the DUMP units of bits 1 to 5 have the centre of the row as their
centroid exactly. Bit 0 is off by one unit pitch either way. In the row below, `S` is the spare, a digit k is an LG
unit of bit k and a letter is a DUMP unit (`a` for bit 0 to `f` for bit 5):

```
54f3fe525efdf45b54fdfe5c5ef3f4554f3fe5c5efdf45154fdfe525ef3f45aS054f3fe525efdf45154fdfe5c5ef3f4554f3fe5c5efdf45b54fdfe525ef3f45
```

`trim_pattern()` in the script produces it. Every other unit is drawn with source and drain exchanged, so neighbours
face each other source to source or drain to drain (see the note on the first drawing in the failure notes on the
trim layout).

### Wiring

Each unit takes its source up on a Metal2 riser to the FEED track, a Metal3 track just over the row, and its gate up
to one of 13 Metal3 gate tracks above that (VCP for the spare, then the gate nets of LG and DUMP of every bit). The
drains go down on Metal2 to the DUMP track, then a VDD shield track, then the LG track, which is the farthest from
the row so that it couples least to FEED. The shield ends on the dummies' Metal1, which drops to an ntap1 strip under
the row.

The switch block stands over the gate tracks. The NMOS pass devices are in one row over a ptap1 strip, the PMOS pass
devices and the VDD pull-ups in a second row under an ntap1 strip, both as narrow 0.15u fingers, one finger a unit as
in the schematic. Each gate net has its own group, widest bit first from the left, and the six bit buffers follow on
the right. Between the two rows a band of Metal3 lines carries bit k and its complement to the NMOS gates, and VCP and
VDD to the PMOS sources. A second band over the PMOS row carries them to the PMOS gates. Each gate net then has a
Metal4 line at its group, which lands on its gate track below and on its bleeders above.

The bleeders (0.15u by 10u fingers, one a unit) fill nine rows over the switch block, each with its VCP bar under
it and a ptap1 strip over its gate bar, which is on VSS. A short Metal3 jog carries each bleeder's drains to its
net's Metal4 line. VCP, VDD and VSS come in on Metal2 spines along the left side.

| Port | Layer | Where |
|---|---|---|
| FEED, LG, DUMP | Metal3 | the FEED, LG and DUMP tracks |
| VCP | Metal2 | VCP spine |
| VDD | Metal1 | tie strip under the split row |
| VSS | Metal1 | tie strip under the NMOS pass devices |
| B0 to B5 | Metal2 | pin riser at the right of each bit buffer |

The gate tracks cover only the span of their units, but most bits spread over the whole row, so the wire capacitance
of a gate net does not scale with its bit. Gate lg0 carries 29 fF against 146 fF for gate lg5, where the schematic
has one unit's gate and switch against 32 of them. The channel's trim step at the pulse peak is the row that watches
this (see Sign-off).

## Extraction and device counts

Magic extracts every gate stripe and every resistor segment as its own device, and signoff merges the parallel
fingers and the series segments before it compares them with the schematic.

| Cell | Schematic instances | Extracted devices | Of which MOS | Of which rsil | Area (um2) |
|---|---|---|---|---|---|
| conveyor | 3 | 38 | 36 | 2 | 2343 |
| replica | 9 | 69 | 49 | 20 | 7016 |
| mirror | 98 | 4286 | 4286 | 0 | 47006 |
| trim | 85 | 545 | 545 | 0 | 12659 |

Of the mirror's 4286 devices (from `make layout`, which prints the count as it merges), 3696 are the schematic's
fingers and 590 are shorted dummies (90 in the spare units, 120 at the row ends and 380 in the two rows of unit
dummies). Simulated as Magic writes it, the first drawing of the mirror (3060 devices) took 36.5 s of ngspice in the
mirror_gain bench at typical against
0.45 s for the schematic, so the mirror is signed off on its own merged netlist. `layout/merge.py` reads
`build/extracted/mirror.spice` and writes `build/merged/mirror.spice`, which the `extracted` key of
`signoff/mirror.toml` names. Magic's netlist comes from `signoff extract layout/magic.toml mirror`, a configuration
without that key, because with it `signoff extract` copies the project's own netlist instead. It joins fingers with the same nets, model, finger width and length into one device
with `ng` fingers, sums their junction areas and perimeters (swapping drain and source figures where Magic wrote a
finger the other way round), and leaves out fingers whose four terminals are on one net. Every wire capacitance is
kept as extracted (8998 fF). The merged netlist has 100 devices, written as devices of at most 38 fingers as in the
schematic, and matches the schematic in `signoff run`.

The trim's 545 devices are its 127 split units, the four end dummies, 126 fingers each of NMOS pass device, PMOS
pass device and bleeder, 12 pull-ups and 24 buffer devices. The same `make layout` merges them into
`build/merged/trim.spice` with 85 devices, one for each line of the schematic, and keeps its 1244 fF of wire
capacitance. Both `signoff/trim.toml` and the models configuration use it.

The conveyor and the replica go through the same merge, to 2 and 5 MOS devices with their rsil segments and wire
capacitance left as extracted, and the models configuration simulates those netlists too. Their own configurations
judge Magic's netlist as written, which is small enough.

Each resistor body is also left as a floating node with its own capacitance (`Rfloat` lines in the netlist), which
is harmless.

## Sign-off

Each cell has its own configuration of kind analog, `signoff/conveyor.toml` and `signoff/replica.toml`, with the four
corners of the front end and one row on the block alone. Each bench derives VBN from two sink fingers (12.5u/1u on 8 kOhm)
at 12.5 uA, as the bias does, and VG or VCN from a copy of the bias block's own reference device, each fed by an ideal 10 uA.

| Row | Limit | typ_1p20V_27C | slow_1p14V_85C | slow_1p14V_m20C | fast_1p26V_m20C |
|---|---|---|---|---|---|
| conveyor_sink_current (%, against 100 uA) | -5 to 5 | -1.35 | 0.02 | -3.24 | -2.76 |
| replica_sink_currents, HG (%, against 50 uA) | -10 to 10 | -3.87 | -2.47 | -5.25 | -5.26 |
| replica_sink_currents, LG (%, against 6.25 uA) | -10 to 10 | -1.82 | 1.15 | -3.85 | -3.71 |
| mirror_ratio_drift (%) | -0.1 to 0.1 | -1.1e-8 | -4.1e-9 | -7.7e-9 | -1.8e-8 |
| trim_share_error (LSB, codes 63, 32, 0) | -0.5 to 0.5 | -0.013 to 0.006 | -0.019 to 0.008 | -0.009 to 0.004 | -0.010 to 0.004 |

These are from the `.ci/run` of commit fb39203, each on its cell's extraction, except the mirror's row, which is from
`signoff run signoff/mirror.toml` on the drawing with the HGN and LGN twins (the mirror and trim benches take VCP
from the bias block's schematic). What the replica leaves of the
mirrored standing current is the pedestal at each shaper output, and 10% of the HG sink is 25 mV there, under a
tenth of full scale, which sets the replica's limits.

The mirror's bench (`benches/mirror_gain.sp`) sinks the conveyor's current from DRAIN, holds HG, LG, HGN, LGN and the drain of
one trim-like cascode on FEED at 0.54 VDD, and takes VCP from a copy of the bias block's cascode replica and divider.
It prints the incremental HG and LG gains over the diode between 100 and 300 uA and between 2.4 and 2.6 mA, and the
row judges the change of their ratio. The ratio is trimmed, so a fixed error in it is taken out and only the drift
counts. The limit of 0.1% is what the ratio budget after trim leaves unallotted (0.40% of 0.5%). Incremental gains
are used because LG carries a constant of about 60 nA at slow_1p14V_85C (most likely leakage of the off dummies on LG),
which shifts the large-signal LG gain at rest by about 0.6% but is taken out with the pedestal. The gains on the merged netlist:

| Corner | HG, rest | HG, peak | LG, rest | LG, peak |
|---|---|---|---|---|
| typ_1p20V_27C | 0.49972 | 0.49977 | 0.059178 | 0.059183 |
| slow_1p14V_85C | 0.49968 | 0.49899 | 0.059172 | 0.059090 |
| slow_1p14V_m20C | 0.50001 | 0.49954 | 0.059211 | 0.059156 |
| fast_1p26V_m20C | 0.49975 | 0.50016 | 0.059181 | 0.059230 |

With capacitance only, the extracted mirror has no IR drop and every unit has the same junctions, so the drift is as
small as on the schematic. The row is there for the source network, which only `parasitics = "rc"` shows.

The first drawing of the mirror, before the twins, was extracted once with `parasitics = "rc"` in a configuration kept outside the project (35367 wire
resistors, 434 s of extraction), and the same bench was run on it at three corners. ngspice's default solver had not
finished the operating point after 14 minutes, so these runs added `klu` to the bench's options and took 1.7 to
2.7 minutes each. slow_1p14V_m20C was not run. Against the capacitance-only figures above, the gains move by:

| Corner | HG, rest | HG, peak | LG, rest | LG, peak | Ratio drift, rc |
|---|---|---|---|---|---|
| typ_1p20V_27C | +0.016% | +0.027% | +0.016% | +0.029% | -0.0015% |
| slow_1p14V_85C | +0.005% | +0.052% | +0.005% | +0.058% | -0.0064% |
| fast_1p26V_m20C | +0.048% | +0.023% | +0.048% | +0.023% | -0.0003% |

HG and LG move together within 0.006%, so the source straps keep the ratio's drift some 15 times inside the row's
limit. Both gains rise a little, so the diode loses slightly more of its Vsg to the straps than the copies do.

The drawing with the HGN and LGN twins, before the shield between DIODE and HGS, was extracted the same way (57771 wire resistors, 7.5 minutes of extraction
on a loaded machine) and the bench, again with `klu`, was run on Magic's netlist at two corners
(`signoff sim` on a copy of `signoff/mirror.toml` that names it). Against the capacitance-only gains above:

| Corner | HG, rest | HG, peak | LG, rest | LG, peak | Ratio drift, rc |
|---|---|---|---|---|---|
| typ_1p20V_27C | +0.006% | +0.052% | +0.007% | +0.061% | -0.0066% |
| slow_1p14V_85C | +0.006% | +0.064% | +0.008% | +0.076% | -0.0087% |

The drift stays more than ten times inside the row's limit. slow_1p14V_m20C, fast_1p26V_m20C and the flatness bench
on the rc mirror were not run.

The drawing with the shield (commit c7bfe72) was extracted once more with `parasitics = "rc"`, by
`signoff extract` on a scratch configuration that names the mirror alone, in a copy of commit 653e80b outside the
repository. Magic wrote 4286 devices, 58000 wire resistors and 258 coupling capacitors (the capacitance-only
netlist has the same devices and 65 capacitors) in 5.3 minutes of one core, and netgen matched it to the schematic,
with the ports in the schematic's order (VDD DRAIN HG LG FEED VCP HGN LGN). Once the straps are resistive
nearly every finger has nodes of its own, and `layout/merge.py` finds only 4250 devices in it, so the channel
benches simulated Magic's netlist as written. A copy of `signoff/frontend.toml` named it as the mirror's
`extracted`, with the conveyor, trim and replica from their merged capacitance-only netlists and the bias and
shaper from their schematics. `klu` was added to the options of the flatness and trim decks in that copy. The
capacitance-only figures below are from the same copy and the same decks, except the flatness, which ran without `klu`.

| Command | Figure | Capacitance only | rc |
|---|---|---|---|
| `signoff sim CONFIG flatness --corner typ_1p20V_27C` | ratio_deviation_pct (%) | 0.0891 | stopped after 40 min |
| `signoff sim CONFIG trim --corner typ_1p20V_27C --samples 0` | typ_untrimmed_error_pct (%) | 0.4067 | not run |
| | ratio_error_pct (%), code | 0.0807, 34 | not run |
| `signoff sim CONFIG trim --corner slow_1p14V_85C --samples 0` | untrimmed_error_pct (%) | 0.5501 | time-out at 30 min |
| | ratio_error_pct (%) | 0.2356 | time-out at 30 min |
| `signoff sim CONFIG trim --corner slow_1p14V_m20C --samples 0` | untrimmed_error_pct (%) | 0.5115 | not run |
| | ratio_error_pct (%) | 0.1774 | not run |

The capacitance-only flatness run took 4.3 minutes and the trim runs 36 to 42 s each. On the rc mirror the
flatness deck, with signoff's time-out doubled (`patience = 2`), passed its operating point within 2 minutes and
was stopped in the transient after 40 minutes of one core. The trim bench at slow_1p14V_85C reached signoff's
time-out of 30 minutes for a command bench and printed no figure, because the bench prints only when it ends.
Every trim run repeats the search at typical, so that run would have given the typical figures as well, and the
run at typ_1p20V_27C was stopped after a minute in its favour. slow_1p14V_m20C was not run, since it needs the
same search. Neither the flatness nor the trimmed ratio of the rc mirror is known, and merging fingers will not
make the netlist fast enough to find them.

In the operating point of the flatness run (100 uA at rest), the source-to-gate voltage of every diode, HG, LG and
feed finger agrees within a microvolt and VDD varies by 30 uV over the array, so the straps can move the ratio
only as the current rises.

The channel benches on the core with the twins, from `signoff run signoff/frontend.toml` at commit 405294d, with the
conveyor, mirror, trim and replica drawn and the bias and the shaper from their schematics:

| Bench | Figure | Corner | Value | Row |
|---|---|---|---|---|
| noise | hg_enc_fc (fC) | slow_1p14V_85C | 2.61 (3.27 before the twins) | at most 3, met |
| conductance | input_cap_spread_pf (pF) | every corner | 0.006 to 0.027 | at most 0.1, met |
| flatness | ratio flatness (%) | typ_1p20V_27C | 0.071 | at most 0.3, met |
| mirror_sweep | compression_pct (%) | slow_1p14V_85C | 0.178 | at most 0.2, met |
| trim | ratio_trimmed, worst of 10 samples (%) | slow_1p14V_m20C | 0.284 | within 0.5, met |

signoff labels these rows "met on the schematic" although the four cells come from their extractions. The
input capacitances at all four corners are in the table under Input dummies.

All three configurations pass `signoff run` with zero DRC errors, an LVS match and the row met at every corner. The
extraction is capacitance only, mismatch is not simulated, and the density and antenna rules are not run on these
cells. While drawing, `signoff extract signoff/replica.toml replica` runs the match and writes
`build/extracted/replica.spice` in about 2.5 s. A whole `signoff run` of one cell takes about 22 s, most of it in DRC. For the mirror with its twins, a whole `signoff run` with two cores
took about 50 s (DRC 20 s, LVS 14 s, extraction 12 s and the four corners 14 s, partly in
parallel).

### Trim

`signoff/trim.toml` has the same four corners and one row on the trim alone, judged on the merged netlist. Its bench
(`benches/trim_share.sp`) feeds FEED from five mirror fingers that copy a pulse of 5/760 of the conveyor current
(100 uA at rest, 2.6 mA at the peak, 4 ns rise and 36 ns fall), holds LG and DUMP at 0.54 VDD and takes VCP from the
bias block's cascode replica. It prints the LG share of the charge in the 50 ns after the pulse starts, about what
the LG shaper's peak takes in, times 64 and less the code, at codes 63, 32 and 0. The limit is half an LSB. The
share of the peak currents is printed beside it and not judged. From `signoff run signoff/trim.toml`, which ends
SIGNOFF PASS with zero DRC errors and an LVS match, in LSB:

| Figure | Code | typ_1p20V_27C | slow_1p14V_85C | slow_1p14V_m20C | fast_1p26V_m20C |
|---|---|---|---|---|---|
| share_error_lsb (row, -0.5 to 0.5) | 63 | -0.0122 | -0.0174 | -0.0082 | -0.0088 |
| | 32 | -0.0021 | -0.0029 | -0.0003 | -0.0015 |
| | 0 | 0.0053 | 0.0075 | 0.0035 | 0.0038 |
| peak_error_lsb (printed) | 63 | 0.022 | 0.027 | 0.023 | 0.020 |
| | 32 | 0.013 | 0.014 | 0.015 | 0.011 |
| | 0 | 0.633 | 0.730 | 0.573 | 0.559 |

The schematic gives under 0.0001 LSB for the row and 0.028 LSB for the peak share at code 0. What is left at code 0
on the drawing is the current that FEED's swing drives through 3.1 fF of wiring into LG, most of it between the
contact columns of each unit, and it returns as FEED recovers. Mismatch is not simulated in the row. A run with 10
samples at typical (`signoff sim signoff/trim.toml trim_share --samples 10`, on the first drawing and on the step of a
DC sweep) spread the share at code 32 with a sigma of 0.41 LSB, which is the schematic's unit size and not the
drawing.

The channel benches at typ_1p20V_27C, each with the drawn trim, with the trim's schematic and the other cells drawn,
and with every cell's schematic (`signoff sim signoff/frontend.toml BENCH --corner typ_1p20V_27C`, the trim bench
with `--samples 0`). CPU is the user time of the whole `signoff sim` command, with one ngspice thread:

| Figure | All drawn | Trim schematic | All schematic |
|---|---|---|---|
| channel: fullscale_v, HG (V) | 0.28701 | 0.28712 | 0.28978 |
| channel: fullscale_v, LG (V) | 0.30205 | 0.30237 | 0.30090 |
| channel: CPU (s) | 51.5 | 38.0 | 31.5 |
| trim_span: code0_pct (%) | -5.2718 | | -5.2713 |
| trim_span: code63_pct (%) | 5.1114 | | 5.1115 |
| trim_span: CPU (s) | 21.7 | | 7.4 |
| trim: untrimmed_error_pct (%) | 0.245 | 0.158 | 0.148 |
| trim: ratio_error_pct at typical, code | -0.079, 34 | -0.007, 33 | -0.014, 33 |
| trim: trim_seconds (s) | 26.5 | 21.5 | 18.4 |
| trim: CPU (s) | 37.9 | 30.3 | 19.4 |

The drawn trim raises the untrimmed ratio error at typical by 0.087%, about half an LSB, and the code found moves
from 33 to 34 (see the failure notes on the trim layout). The trim bench's 10 mismatch samples at every corner, and
the other channel benches on the drawn trim, were not run here.

