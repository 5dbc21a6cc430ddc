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

**Third attempt, a Vsg multiplier fed from the core.** The core current is not fixed over corners. Read across
the core's own rsil it is 10.4 uA at typ_1p20V_27C, 8.5 uA at slow_1p14V_85C, 8.4 uA at slow_1p14V_m20C and
13.0 uA at fast_1p26V_m20C, because the beta multiplier sets its drop across an rsil that moves by 14% with process.
A PMOS fed from it loses Vsg at slow hot against fast cold, while the windows ask for about 45 mV more there. The
fit above assumed an ideal 10 uA (fed from one, an 8u/0.5u PMOS plus 0.24 V would sit in all four windows).
Multipliers of rsil alone, with a PTAT drop from the core current added, got no closer than 0.095, 0.174, 0.094
and 0.22% (typical, slow hot, slow cold, fast cold).

The generator that holds the row puts rppd into the multiplier. It is a wide PMOS in weak inversion with rppd from
source to gate and rsil plus rppd from gate to drain, a small rsil in series for the level, and a degenerated NMOS
sink from the core's `ngate`:

| Device | Value | Purpose |
|---|---|---|
| `xpcp` | 384u/0.5u, 96 cascode fingers | Vsg in weak inversion, about 0.4 uA a finger |
| `xrcp_gate` | rppd, 10 kOhm | divider current, 34 uA at typical |
| `xrcp_sil` | rsil, 4.5 kOhm | 0.45 Vsg, grows with temperature |
| `xrcp_ppd` | rppd, 6 kOhm | 0.6 Vsg |
| `xrcp_ptat` | rsil, 0.26 kOhm | level, about 75 mV per kOhm |
| `xncp`, `xrcp_sink` | 540u/1u NMOS over 1.1 kOhm of rsil | 76 uA at typical, 84 mV of degeneration |
| `xccp` | cap_cmim, 50 pF | filters the generator's noise |

VDD - VCP is Vsg times (1 + (R_sil + R_ppd)/R_gate) plus the small drop in `xrcp_ptat`. Because rsil has
3100 ppm/K against rppd's 170 ppm/K, the factor rises from 1.97 at fast cold to 2.14 at slow hot, which gives back
the lift that the core current takes away. The Vsg itself, in weak inversion, carries the 135 mV that slow cold
needs above fast cold. VDD enters only through the sink's output conductance. The forced-VCP sweep was repeated on
the drawn mirror in steps of 10 mV, and the `mirror_sweep` bench (drawn mirror, schematic bias and trim) gives:

| Corner | VDD - VCP that holds 0.2% (V) | old bias (V) | compression_pct, old | new bias (V) | compression_pct, new |
|---|---|---|---|---|---|
| typ_1p20V_27C | 0.62 to 0.74 | 0.762 | 0.306 | 0.720 | 0.070 |
| slow_1p14V_85C | 0.71 to 0.75 | 0.732 | 0.173 | 0.731 | 0.173 |
| slow_1p14V_m20C | 0.75 to 0.90 | 0.769 | 0.133 | 0.818 | 0.047 |
| fast_1p26V_m20C | 0.66 to 0.70 | 0.783 | 1.033 | 0.683 | 0.096 |

The row now holds at every corner, so it can leave the pending list. Slow hot cannot do better than 0.17% at any
VCP, so its margin is the mirror's and not the bias's. The kit moves rsil and rppd together at its corners. A
crossed pair at typical (rsil sheet at its high value, rppd at its low one) moves VDD - VCP by +9 mV and the
opposite pair by -6 mV, against windows about 40 mV wide at slow hot and fast cold. Crossed resistor corners are not
in the locked set and were not run on the bench.

The first version ran the sink at 40 uA without degeneration, had four times the resistance and no capacitor. It
gave the same compression (0.073, 0.173, 0.038 and 0.091%) but raised the HG noise at slow hot from 3.33 to 3.69 fC
and start-up there to 2.00 us. The extra noise came from the multiplier's resistors and from the core noise that
the sink copies into VCP, which reaches HG through the cascodes. The lower resistance, the degeneration and the
50 pF bring it back under the old figure. An RC filter on the sink's gate and a capacitor across the multiplier's
upper resistors cut the noise as well, but held VCP off its value until 3 us at slow hot, so neither was kept.

The other rows, before and after (schematic bias, drawn conveyor, replica and mirror, `signoff sim` of each bench):

| Bench, corner | Figure | Before | After |
|---|---|---|---|
| power, typical | total_mw | 3.817 | 3.840 |
| startup, typical | start_us | 1.563 (HG output CM) | 1.486 (VCP) |
| startup, slow hot | start_us | 1.932 (HG output CM) | 1.874 (HG output CM) |
| startup, slow cold | start_us | 1.615 (HG output CM) | 1.741 (VCP) |
| startup, fast cold | start_us | 1.295 (LG output CM) | 1.227 (VCP) |
| channel, typical | fullscale_v | 0.287, 0.302 | 0.291, 0.303 |
| linearity, fast cold | lg_inl_pct_fs | 0.596 | 0.385 |
| linearity, fast cold | vcp_excursion_mv, hg_recovery_ns | 150, 168 | 38, 98 |
| linearity, slow hot | lg_inl_pct_fs | 0.408 | 0.368 |
| linearity, slow hot | vcp_excursion_mv, hg_recovery_ns | 161, 203 | 32, 231 |
| noise, slow hot | hg_enc_fc | 3.331 | 3.326 |
| conductance, slow hot | conductance_us | 0.430, 0.190 | 0.429, 0.188 |

The 50 pF makes VCP the last line to settle at three corners, and slow cold now starts 0.13 us later than before,
still inside the 2 us. At 50 pC VCP now moves by 32 to 38 mV instead of 150 to 161 mV. HG comes back faster at fast
cold but 28 ns slower at slow hot. That recovery does not follow VCP's time constant. With 20 pF instead of 50 pF it
reads 224 ns, with the generator at twice the current (half the impedance) 230 ns, and in the first version without
a capacitor 212 ns. What sets it at slow hot has not been found yet, and it stays with the HG overload item. The
operating point is found by dynamic gmin stepping at every corner, as before, with no transient fallback.
