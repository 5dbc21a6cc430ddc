# Shaper input common mode

Each shaper takes the mirror's copy on INP alone. That single-ended current is a differential part (half of it) plus a
common-mode part that must leave through the feedback resistors, so either the inputs or the outputs move with the
signal. The first build held the output common mode, and the inputs then rose by half the differential output (about
0.14 V at HG full scale). Every capacitance on the input node took charge from the pulse, and 1 pF added on either input
moved the untrimmed HG/LG ratio by 4.3% (input_cap bench, typical, schematic). The ratio therefore rested on the HG
and LG input nodes agreeing within about 0.02 pF.

The shaper now holds its inputs instead. The CMFB pairs sense INP and INN against VCM, so INN, and with it OUTP,
stays at VCM, and OUTN alone carries the whole differential swing.

## Candidates

| Candidate | Headroom | Noise | Devices | Stability |
|---|---|---|---|---|
| CMFB sensing the inputs (chosen) | inputs and OUTP at VCM, OUTN down to VCM - 0.32 V, the same total stack as before | sense pairs only see common mode | none added, two gates moved | the feedback network adds a pole-zero pair near 6 MHz inside the CM loop, CM phase margin went up |
| differential injection (a sinking copy on INN) | one more NMOS mirror output under INN | the copy's noise adds to the HG input, which already misses the noise row | an NMOS mirror of 380 plus 45 fingers, with its own matching in the ratio | none |
| constant current into both inputs to shift the output level | frees the output level from the input level | the source's noise adds on each input | two sources | none |

The differential injection removes the common-mode part at its source, but it puts a second mirror into the ratio and
its noise into a row that is already short, so it was not built. The CMFB on the inputs costs nothing in devices and
noise.

## Input level

Because OUTP rests at the input level and OUTN falls below it, VCM is as high as the mirror allows: the HG and LG
output fingers with their cascodes need about 0.45 V below VDD (1.14 V at slow hot). VCM is now 0.54 VDD from a plain
divider in the bias block.

| Corner | VCM (V) |
|---|---|
| typ_1p20V_27C | 0.648 |
| slow_1p14V_85C | 0.616 |
| slow_1p14V_m20C | 0.616 |
| fast_1p26V_m20C | 0.680 |

## Results

All figures are on the schematic.

| Figure | Bench | Corner | Output CM held | Inputs held |
|---|---|---|---|---|
| ratio shift, 1 pF on HG (%) | input_cap | typical | 4.33 | 0.29 |
| ratio shift, 1 pF on LG (%) | input_cap | typical | 4.28 | 0.42 |
| ratio shift, 1 pF on HG, LG (%) | input_cap | slow hot | not run | 0.83, 0.88 |
| HG full scale at 6.25 pC (V) | channel | typical | 0.2834 | 0.2979 |
| CM loop gain at 10 Hz (dB) | stability | typical | 16.2 | 17.9 |
| CM phase margin (deg) | stability | typical | 82.5 | 89.6 |

These are the figures of the first input-held build, with 20 kOhm of sense degeneration. The present
circuit is described below.

The input common mode now rises 32 mV at the HG peak (6.25 pC, typical) against about 0.14 V before. What is left
comes from the low CM loop gain. The input pair's tail has an output conductance near 0.25 mS (gm/gds of about 30
for the kit's NMOS at 2 um and at 4 um alike), and since the tail node follows the input common mode, that conductance
acts as a second, weak CM loop in parallel and caps the CMFB's own gain at about 8. With an ideal tail in a scratch
deck the CM loop gain at 10 Hz was 44.7 dB at typical. Lowering the sense degeneration from 20 to 2 kOhm raised the
gain to 25.9 dB but cut the CM phase margin to 39 degrees, so it was not kept.

## Sense degeneration and bias filters

With 20 kOhm of sense degeneration the input-held build still moved the ratio by 0.82% (1 pF on HG) and 1.06%
(1 pF on LG) at slow_1p14V_85C. A probe of that run showed INP rising 78 mV and INN 39 mV at the peak of the
4 pC pulse, so the CM error (INN) and the differential error (INP - INN) were of the same size. The CM loop gain at
5 MHz was only 9.5 dB at slow hot, because rsil is high there and the degenerated pairs lose transconductance.

We now run the sense pairs at 10 kOhm, and 1.3 pF instead of 1 pF of CM load on each output buys back the phase
margin at fast cold. IBIAS, vbp and vtail reach their users through RC filters (25 kOhm and 10 kOhm of rsil with
2 pF each). They were added for noise (see the noise note in the failures folder), but they change the CM loop
too. The filtered variants below were run with four times that resistance, which missed the start-up row, and the
table of the chosen circuit is from the final values.

| Variant | CM gain at 5 MHz, fast cold (dB) | CM margin, fast cold (deg) | Ratio shift, slow hot, HG / LG (%) |
|---|---|---|---|
| 20 kOhm (previous) | 14.1 | 84.1 | 0.82 / 1.06 |
| 10 kOhm | 17.5 | 57.8 | 0.14 / 0.36 |
| 5 kOhm | 20.1 | 42.0 | not run |
| 10 kOhm, filters | 16.6 | 57.1 | 0.13 / 0.26 |
| 12 kOhm, filters | 15.8 | 63.0 | 0.25 / 0.39 |
| 10 kOhm, IBIAS and vbp filters only | 17.1 | 57.6 | not run |
| 10 kOhm, filters, 1.3 pF CM load (chosen) | 16.4 | 59.9 | 0.17 / 0.31 |

Every figure is from the schematic (stability bench at fast_1p26V_m20C, input_cap bench at slow_1p14V_85C).
The CM loop gain at 5 MHz does not rank the variants alone, since the filtered rows lose gain there and still move
the ratio less. A compensated loop with less degeneration, a cascoded or regulated tail and a clamp were not tried.

### Chosen circuit

| Figure | typ_1p20V_27C | slow_1p14V_85C | slow_1p14V_m20C | fast_1p26V_m20C |
|---|---|---|---|---|
| ratio shift, 1 pF on HG / LG (%) | 0.08 / 0.22 | 0.18 / 0.33 | 0.10 / 0.21 | 0.33 / 0.44 |
| CM loop gain at 10 Hz (dB) | 21.4 | 20.4 | 21.1 | 22.2 |
| CM loop gain at 5 MHz (dB) | 14.8 | 12.7 | 14.8 | 16.3 |
| CM phase margin, worst shaper (deg) | 66.7 | 72.3 | 66.3 | 60.0 |
| differential phase margin, worst shaper (deg) | 75.9 | 78.3 | 76.3 | 73.1 |

The ratio shift is from the input_cap bench and the rest from the stability bench, all on the schematic. Note that
the CM margin at fast cold is 5.0 degrees above the specification's 55, which is less than the other corners have.
Fast cold is now the worst corner for the ratio shift (0.44% with 1 pF on LG), although its CM loop gain is the
highest. The previous circuit was not run at fast cold on this bench, so we cannot say how much it moved there.

## Balanced inputs

Holding the inputs still leaves the CM error that the CMFB cannot remove on both inputs alike, and it turns into
signal only through a difference between INP and INN. The drawn mirror put 1.8 pF on HG and almost nothing on HGN, so
the CM sense and CMFB chain gave 3.06 of the 10.72 fC^2 of HG noise at slow hot. HGN and LGN are now twins of HG and
LG in the mirror and the replica, and the four inputs agree within 0.027 pF at every corner on the extracted core
(``.ci/run`` of commit 649a1b1, ``conductance`` bench).

Balance adds about 1.7 pF to each INN, which lowers the CM sense loop's gain. The sense chain now runs at twice its
current (20 uA a sense device) with 2.7 kOhm of degeneration instead of 10 kOhm, and the CMO diode is four units, so
the sinks are three times it. In the same run:

| Figure | typ_1p20V_27C | slow_1p14V_85C | slow_1p14V_m20C | fast_1p26V_m20C |
|---|---|---|---|---|
| ratio shift, 1 pF on HG / LG (%) | 0.09 / 0.21 | 0.14 / 0.27 | 0.06 / 0.20 | 0.34 / 0.42 |
| CM loop gain at 10 Hz (dB) | 19.8 | 18.7 | 19.5 | 20.8 |
| CM loop gain at 5 MHz (dB) | 13.6 | 11.6 | 13.4 | 15.2 |
| CM phase margin, worst shaper (deg) | 76.5 | 80.7 | 77.1 | 71.7 |
| differential phase margin, worst shaper (deg) | 76.6 | 78.6 | 77.0 | 74.3 |

The CM loop gain is lower than with the 10 kOhm chain, and the ratio still moves less, because the input pair's
larger tail (960 uA) closes a second CM loop through the pair and the feedback network that also holds the inputs.
The attempts are in the noise sweep note, under Balanced shaper inputs.
