# Mirror diode cascode out of saturation at rest

**Seen.** The `mirror_sweep` bench showed the LG over diode gain changing by 0.6% from 0.2 to 2.75 mA at typical,
against 0.2% allowed. At 0.2 mA the diode finger sat at 0.36 V of Vsd and the LG finger at 0.44 V.

**Cause.** In the low-voltage cascode mirror the diode's cascode source must sit at least a Vdsat above DRAIN, which
is a finger's Vsg below VDD. At 0.26 uA a finger the Vsg is only about 0.37 V, so with VDD - VCP at 0.845 V the diode
cascode ran in triode at rest and its finger saw another Vsd than the output fingers. At the peak the same VCP is what
the fingers need. A scan of VDD - VCP against cascode density shows no fixed VCP that suits 0.2 and 2.75 mA at every
corner with quarter-density cascodes.

**Fix.** VDD - VCP was moved to about 0.78 V at typical (the bias block's `xrcp_top`), which brings typical to 0.16%.
The fast cold corner still reads 0.46%, so the row stays on the pending list. A VCP that follows the diode current is the
next step.

**Outputs held at one level.** The `mirror_sweep` bench now holds HG and LG at `rest_level` (0.62 V),
sweeps from the standing current to 2.5 mA above it, and loads FEED with the trim at mid code. The
old circuit (200 uA, 2u/1u fingers) read 0.51% there at fast_1p26V_m20C. With the standing current
at 100 uA and 1u/0.5u fingers the bench reads, against the bias block's own VCP:

| Corner | VDD - VCP from the bias (V) | compression_pct |
|---|---|---|
| typ_1p20V_27C | 0.763 | 0.34 |
| slow_1p14V_85C | 0.734 | 0.15 |
| slow_1p14V_m20C | 0.770 | 0.19 |
| fast_1p26V_m20C | 0.784 | 1.36 |

A scratch sweep of the mirror alone with VCP forced and the feed cascodes ideal put the range of
VDD - VCP that holds 0.2% at 0.64 to 0.74 V at typical, 0.80 to 0.92 V at slow cold and 0.68 to
0.70 V at fast cold. At slow hot it found no value under 0.2% (0.23% at 0.74 V), while the full
bench with the trim reads 0.15% at 0.734 V, so the window edges carry about 0.1% of uncertainty.
Halving the standing current narrows every window by about 25 mV, because the diode's Vsg at rest
falls with the current while the finger Vsd needed at the peak does not. A denser diode cascode
(one cascode for two diode fingers) made it worse at every corner (0.7% at best). The row stays
pending on a VCP that follows these windows.

**With 2u/1u fingers at 100 uA.** The same forced-VCP sweep (mirror, trim at mid code and bias, HG and LG at
0.54 VDD, schematic) gives these windows for 0.2% of compression, in steps of 40 mV:

| Corner | VDD - VCP that holds 0.2% (V) | best (V, %) | VDD - VCP from the bias (V) | compression there (%) |
|---|---|---|---|---|
| typ_1p20V_27C | 0.62 to 0.74 | 0.70, 0.09 | 0.762 | 0.31 |
| slow_1p14V_85C | about 0.72 to 0.75 | 0.74, 0.18 | 0.732 | 0.17 |
| slow_1p14V_m20C | 0.74 to 0.90 | 0.82, 0.04 | 0.769 | 0.13 |
| fast_1p26V_m20C | 0.66 to 0.70 | 0.70, 0.17 | 0.783 | 1.03 |

The bias makes VDD - VCP as 0.63 Vsg + 0.37 VDD, and its VDD share lifts fast cold (1.26 V) out of its window.
A fit to the four windows asks for about 0.9 Vsg + 0.1 VDD + 0.12 V with Vsg of a 4u/0.5u PMOS at 10 uA. A Vsg
multiplier (a PMOS with rsil from source to gate and gate to drain, under a divider) was tried in a scratch copy:
at its best it read 0.06, 0.27, 0.22 and 0.44% (typical, slow hot, slow cold, fast cold), because its own current,
and with it its Vsg, follows VDD through the divider. It was not kept. A multiplier fed from a fixed current, so
that its Vsg follows only process and temperature, is the next attempt. The row stays pending.
