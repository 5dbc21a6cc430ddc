# Shaper inputs moving with the signal

**Seen.** 1 pF added on either shaper input moved the untrimmed HG/LG ratio by 4.33% (HG) and 4.28% (LG) at typical
(input_cap bench, schematic), and the HG full scale at typical was 0.2834 V (channel bench).

**Cause.** The CMFB held the output common mode, so the inputs rose by half the differential output, and every
capacitance on the input node took charge from the pulse.

**Fix.** The CMFB now senses INP and INN against VCM, and VCM went from 0.50 V to 0.54 VDD so that OUTN keeps its NMOS
side saturated while it carries the whole swing. At typical the ratio shift is 0.29% and 0.42% and the HG full scale
0.2979 V. At slow_1p14V_85C the shift is still 0.83% and 0.88%, because the CM loop gain stays near 18 dB.

**Attempts on the CM loop gain.**
1. Sense degeneration 20 to 2 kOhm: 25.9 dB at 10 Hz, CM phase margin 39 degrees at typical. Reverted.
2. Tail at 4 um (640u/4u, replica scaled): CM loop gain 18.5 dB, the tail's gds only fell from 0.26 to 0.19 mS, and the
   differential loop gain fell 10 dB because 10 um fingers carry more current per um than the replica. Reverted.
3. Ideal tail, scratch deck only: 44.7 dB, so the tail's output conductance is what limits the loop.

**Ratio shift at slow hot.** Seen: 0.82% (HG) and 1.06% (LG) at slow_1p14V_85C with 20 kOhm of sense
degeneration (input_cap bench, schematic). Cause: rsil is at its highest there, the sense pairs lose transconductance
and the CM loop gain at 5 MHz was 9.5 dB (stability bench, slow_1p14V_85C). Fix: 10 kOhm of sense degeneration and
1.3 pF of CM load on each output, with the bias line filters of the noise fix in place. The shift is now 0.17% and
0.31% at slow_1p14V_85C, and the CM margin at fast_1p26V_m20C is 59.9 degrees (stability bench). The other variants
are listed in the shaper input common mode document.
