# Start-up judged on the core current alone

**Seen.** The start-up figure followed the core current only. VCP reached its settled value 3.3 us after the start of
the ramp at slow_1p14V_85C, long after the figure said the bias had started.

**Cause.** The VCP divider ran at about 7 uA with 30 and 51 kOhm, and VCP carries some 16 pF of cascode gates, so its
time constant was about 0.4 us.

**Fix.** The `startup` bench now takes the time after which every bias line (VCM, VG, VBN, VCN, VCP, DUMP, IBHG and
IBLG) stays within 2 mV of the reference channel's value at 5 us, the core current within 1%, and both outputs' common
mode and differential pedestal within 2 mV. It prints the line that settled last. The VCP divider was scaled by four
(7.5 and 12.75 kOhm, four times the cascode replica), which moves VDD - VCP by about 1 mV and brings VCP in at
1.15 us at slow_1p14V_85C.

| Corner | start_us | Settled last | VCM | VBN | VCP |
|---|---|---|---|---|---|
| typ_1p20V_27C | 1.81 | HG output CM | 1.79 | 1.64 | 1.20 |
| slow_1p14V_85C | 2.45 | HG output CM | 2.40 | 2.16 | 1.15 |
| slow_1p14V_m20C | 1.96 | HG output CM | 1.93 | 1.80 | 1.28 |

Times in us, `startup` bench on the schematic. The outputs' common mode follows VCM, so VCM sets the figure. Its
5 pF with the divider's 120 and 140 kOhm gives a time constant near 0.3 us at slow hot. A scratch run of the bias alone
at slow_1p14V_85C with 2 pF on VCM settles it at 1.53 us against 2.37 us. VBN's 20 kOhm filter is next (2.16 us in the
channel at slow hot). Both sit in sections that follow the shaper's input level and the standing current, so slow hot
stays open until those are retuned.
