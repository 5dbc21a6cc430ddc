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

**Ratio shift with balanced inputs.** Seen: with 0.6 pF added from each of HG, HGN, LG and LGN to VSS, which stands
for the drawn mirror with its twins, the shift at slow_1p14V_85C rose from 0.22% and 0.37% to 0.41% and 0.56%
(input_cap bench, schematic), above the 0.5% row. Cause: the CM loop at 5 MHz falls as the input capacitance grows,
because the feedback capacitors and the inputs form a divider. Lowering the sense degeneration alone fixed the shift
(0.20% at 6 kOhm, 0.13% at 5 kOhm for the worse input) but the CM margin at fast_1p26V_m20C fell from 66.1 to 55.8
degrees at 6 kOhm (stability bench, schematic). Fix: the sense pairs, their loads and the CMO diode run at twice the
current with the same widths, which speeds up cmsense and CMO, and the degeneration is 2.7 kOhm. The shift is now
0.11% and 0.30% with the 0.6 pF and 0.03% and 0.15% without (slow_1p14V_85C), and the CM margin at fast cold is 66.9
degrees. The pair at 480 uA helps as well, through the tail's output conductance, which holds the input common mode
in a second loop through the pair and the feedback resistors.
