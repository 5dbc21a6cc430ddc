# First drawn cells: DRC, LVS and bench failures

**Contact bars at a tie corner.** The first conveyor had two ptap1 rows overlapping at the corner, and DRC reported
CntB.a1, CntB.b2 and CntB.h1 there, because the overlapping contacts merged into short bars. The side row now starts
above the bottom row and the two are joined on Metal1.

**Metal1 notches at the via columns.** Each Via1 cut first had its own Metal1 enclosure, wider than the 0.16 um
contact column. On the common-gate device (0.51 um finger pitch) the gaps between those enclosures were 0.12 um, and
DRC reported 140 M1.b notches. Every via column and row now has one enclosure on each metal.

**Resistor shortened for its heads.** The conveyor's degeneration was first drawn in 8 segments, each shortened so
that the model's head resistance would add back to 1 kOhm. LVS refused it (`xdegen is rsil W=1 L=142.86 in the
schematic and W=1 L=133.76 in the layout`), because the segments' lengths are summed and compared within 1%. The
lengths are now drawn as in the schematic, in 71.43 um segments, and the heads' 0.9 to 1.7% are stated in the
layout description.

**Off-grid shapes.** The replica's dummy (87.5u in 9 fingers) and its HG degeneration (285.71u in 4 segments) gave
shapes off the 5 nm grid, and DRC reported the Offgrid rules on GatPoly, Cont, Metal1, PolyRes and EXTBlock. Finger
widths are now taken down to the grid as the PCell does, and segment lengths are rounded to it.

**HG sink in 6.25u fingers.** To interdigitate them finger for finger, the HG sink was first drawn as eight 6.25u
fingers, the LG sink's own width. LVS matched it against the schematic's five 10u fingers (only the total width is
compared), but the replica_sink bench gave 44.86 uA against 48.57 uA from the schematic at typical, because in this kit a
narrow finger carries less current per um at the same gate voltage. The HG sink is now drawn in 10u fingers, as
the schematic and the conveyor sink have them, and runs 48.13 uA. The LG sink keeps its 6.25u finger and with it the
shortfall described under Replica in the layout description.
