# Trimmed ratio drifts at slow hot

**Seen.** The first whole run put the trimmed ratio at -0.6 to -1.56% at slow_1p14V_85C and up to +0.53% at
fast_1p26V_m20C, with the code chosen at typical. Typical and slow cold stayed within 0.11%.

**Cause.** Two parts. The LG input carried 0.35 pF less than the HG input, and the closed-loop gain at the shaped
pulse's frequencies depends on the input capacitance through the loop gain, which is lowest at slow hot. Removing the LG
dummies moved the ratio by 4% at slow hot, so a mismatch of a tenth of that matters. The rest is the HG shaper's own
static error at large outputs, which is about 0.45% at 0.32 V at slow hot and 0.07% at typical, and the mismatch of the
shaper devices, which spreads the drift by about 0.2%.

**Attempts.**
1. VDD - VCP raised by 50 mV, to rule out the mirror cascodes: the slow hot ratio moved by 0.03%.
2. Input capacitance matched at typical (491 off PMOS cascode fingers and an off NMOS cascode on LG), checked at 1 MHz
   by the `conductance` bench: slow hot moved from -0.6 to -1.56% to -0.13 to -0.69% over ten samples, fast cold from
   +0.53% to about +0.1%.
3. The same ten samples with mismatch switched off in the shaper amplifiers gave -0.28 to -0.55%, so the remaining
   -0.44% of the nominal part is the HG shaper's static error at slow hot.

4. Wider output cascodes in the shaper amplifier, for headroom at 0.19 V out (see the shaper note): the HG loss per pC
   at slow hot went from 0.23% to 0.17%, and the whole run then had one sample of forty outside, -0.58% at slow hot.

**Next.** What is left of the HG compression is dynamic (the input pair sees about 42 mV on the 4 pC edge, and the
input common mode moves 0.1 V). The row stays pending.
