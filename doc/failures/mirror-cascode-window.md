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
