# No DC operating point for the whole channel at slow cold

**Seen.** At slow_1p14V_m20C ngspice's gmin and source stepping both fail on the whole channel and the transient
fallback starts from the supply's value at time zero. The first start-up bench took that state as the operating point
and reported every node half a volt off. The `power` bench log at slow_1p14V_m20C shows the same fallback.

**Cause.** Two separate effects, found by taking the channel apart in scratch decks at slow_1p14V_m20C (operating point
only, schematic):

| Deck | gmin stepping | source stepping |
|---|---|---|
| bias alone, bias with both shapers | converges | not needed |
| mirror alone, ideal 200 uA sink on DRAIN | fails | converges |
| the same mirror, each device split into devices of 76 fingers | converges | not needed |
| bias, conveyor and mirror | fails | converges |
| bias, conveyor, mirror and trim | fails | fails |
| whole channel, trim switches and bit buffers removed | fails | converges |
| whole channel, bit buffers removed, switches kept | fails | fails |
| whole channel, 1 GOhm from every trim cascode gate to VSS | fails | converges |

Gmin stepping fails whenever a PSP device has a few hundred fingers (the 760-finger diode with its cascode fails on its
own, the same device as 76-finger parts does not). It fails at every corner, and the run then rests on source stepping.
Source stepping fails at slow cold because of the trim. Its twelve cascode-gate nodes are reached only through the CMOS
switches, and while the supply is stepped up from zero every switch is off, so those nodes float. At slow cold their
leakage is too small for Newton's method to hold them. The bias block plays no part: with the bias core forced from a
source, or with an ideal VCP on the trim, the result is the same.

**Fix.** Open. The cause is in the trim (and, for gmin stepping, in the mirror's finger count), outside the bias block.
Each trim cascode-gate node needs a path that conducts at any supply, or the switches need a structure that never
leaves a gate floating. A bare 1 GOhm resistor from each node is the scratch proof only and is not buildable in rsil.

The start-up bench still compares the channel under test with a second channel supplied at full voltage from the start,
its bias core set near the operating point by `.ic`. The reference must carry more than 5 uA of core current, so a
reference stuck at zero voids the run.
