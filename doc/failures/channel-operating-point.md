# No DC operating point for the whole channel

**Seen.** At slow_1p14V_m20C ngspice's gmin and source stepping both failed on the whole channel, and the run went on
from the transient fallback, which starts from the supply's value at time zero. The first start-up bench took that
state as the operating point and reported every node half a volt off. Gmin stepping failed at every corner, so the
other corners rested on source stepping. The flatness bench, which runs at reltol 1e-6 and vntol 1e-9 and repeats its
first pulse at ten times tighter tolerance, fell back to the transient as well, at typical too.

**Cause.** Two separate effects, found by taking the channel apart in scratch decks (operating point only, schematic).

The first is the trim. Its twelve cascode-gate nodes (`gate_lgK`, `gate_dumpK`) are reached only through the CMOS
switches and the off-pull PMOS, all of them minimum devices. While source stepping raises the supply from zero every
switch is off, and at slow cold a minimum device leaks about 0.03 pS at zero bias, so those nodes float and Newton's
method cannot hold them. An ideal 1 GOhm from each node to VSS made source stepping converge, which confirmed the
mechanism.

The second is the mirror. A PSP device of a few hundred fingers (the 760-finger diode, the 380-finger HG copy, the
491-finger LG dummy) stalls gmin stepping at every corner, and at the flatness bench's tolerances it stalls source
stepping too, even with the trim fixed and with the shapers taken out. The same total width written as single wide
stripes converges at once, and so does the same array written as devices of 38 fingers.

| Deck, slow_1p14V_m20C unless noted | Tolerance | Result |
|---|---|---|
| power bench as it was | reltol 1e-4 | gmin and source stepping fail, transient fallback |
| the same, 1 GOhm from every trim cascode gate to VSS | reltol 1e-4 | source stepping converges |
| the same, long NMOS bleeder on every trim cascode gate | reltol 1e-4 | source stepping converges, same operating point as the fallback |
| flatness deck with the bleeders | reltol 1e-6, vntol 1e-9 | fallback |
| the same, 1 GOhm on every trim node, or gshunt 1 nS on every node | reltol 1e-6, vntol 1e-9 | fallback |
| channel without shapers (inputs held at 0.614 V), trim as one fixed device | reltol 1e-6, vntol 1e-9 | fallback |
| channel without shapers, mirror as single wide stripes | reltol 1e-6, vntol 1e-9 | converges directly |
| channel without shapers, mirror as devices of 76 fingers | reltol 1e-6, vntol 1e-9 | fallback |
| channel without shapers, mirror as devices of 38 or 20 fingers | reltol 1e-6, vntol 1e-9 | gmin stepping converges |
| one shaper alone, ideal VCM and bias current | reltol 1e-6, vntol 1e-9 | gmin stepping converges |
| whole channel, bleeders and 38-finger devices | reltol 1e-6, vntol 1e-9 | gmin stepping converges |
| whole channel at typical, bleeders and 38-finger devices | reltol 1e-7, vntol 1e-10 | gmin stepping converges |
| whole channel at typical, bleeders only | reltol 1e-7, vntol 1e-10 | fallback |

The bias block plays no part. The shaper alone converges, and the mirror failure is seen with the shapers removed.

**Fix.** Both parts are in the circuit, so a top-level simulation by a user gets them as well.

Every trim cascode gate now has a bleeder to VCP: an NMOS of 0.15u/10u with its gate at VSS, one per cascode unit
(m = 2^k on bit k, like the switches), so every bit keeps the same RC. The long channel has a low threshold and
leaks about 5 pS at zero bias at slow cold, some 140 times a minimum switch. With the gate at VCP it carries no
current, and with the gate pulled to VDD it leaks from VDD into VCP only, with Vgs at minus VCP.

The mirror's branches are written as parallel devices of at most 38 fingers: the diode and its cascode as 20
devices each, HG and its cascode as 10 each, and the LG dummy as 12 devices of 38 and one of 35. LG (45) and the trim
feed (5) are unchanged. Every finger keeps its W and L and every branch its finger count. The kit's wrapper computes
junction areas per device, so each extra device adds one end diffusion per branch, and the figures that sit near
their limits (HG full scale in particular) must be read again on this netlist.

The start-up bench still compares the channel under test with a second channel supplied at full voltage from the
start, its bias core set near the operating point by `.ic`. The reference must carry more than 5 uA of core current,
so a reference stuck at zero voids the run.
