# Trimmed ratio drifts at fast MOS, 1.14 V and 85 C

**Seen.** The trim bench at fast MOS with bcs passives, 1.14 V and 85 C (a crossing that no locked corner holds)
put sample 37 of 40 at +0.579% after trim, with the code chosen at typical and held. The held code's ratio moved
from typical by +0.278% on average with a sigma of 0.116% (`signoff sim` of the trim bench at that crossing,
40 samples, commit c142fe0, extracted core). At the four locked corners the same procedure stays within 0.24%.

**Cause.** The shaper outputs rest at VCM (0.54 VDD), so at 1.14 V the top sources and the PMOS output cascodes
share 0.52 V. The top sources sat at the I R drop of `xrbp`, which is PTAT: 0.215 V at slow cold, 0.28 V at
typical and 0.33 V at fast MOS and 85 C. There the cascodes `xmcp1` and `xmcp2` were left with 0.221 and 0.205 V
of Vsd against a saturation voltage of 0.209 V (operating point of the whole channel, no mismatch), while the top
sources kept 0.077 V above theirs. The output stage's gain then moved with the corner, and not alike in the two
shapers, so the code chosen at typical could not follow it.

**Attempts.** Each was run with a scratch script outside the project, which runs the trim bench's own transient at
code 32 at typical and at each crossing and prints the change of ratio. Without mismatch and with a 0.25 ns step
(a 1 ns step leaves about 0.02% of numerical scatter between circuits), fast MOS, 1.14 V and 85 C read:

| Change | Ratio change from typical (%) | Top sources at slow cold, Vsd above saturation (V) |
|---|---|---|
| none | +0.253 | 0.032 |
| `xrbp` 13.5 kOhm | +0.122 | |
| `xrbp` 12.5 kOhm | +0.077 | -0.002 |
| `xrbp` 11.5 kOhm | +0.054 | |
| cascodes and their bias units on 0.5 um | +0.107 | |
| both, `xrbp` 13.5 kOhm (kept) | +0.053 | 0.015 |

A lower `xrbp` alone takes the headroom from the top sources at slow cold, where they already had the least. The
shorter cascodes need about 25 mV less at every corner, so the kept change moves only about 20 mV from the top
sources. With it both the top sources and the cascodes keep about 50 mV above saturation at fast MOS, 1.14 V and 85
C. With a 1 ns step over 40 mismatch seeds at each of the twelve crossings of 1.14 and 1.26 V, -20 and 85 C and
typical, slow and fast MOS, the largest change of ratio from typical was 0.345% (slow MOS, 1.14 V, -20 C, where the
old circuit read 0.372% over the 39 seeds whose operating point the script solved), and the mean at fast MOS, 1.14 V
and 85 C fell from +0.279% to +0.055% with the sigma from 0.114% to 0.088%.

**Fix.** The PMOS cascodes and every unit cascoded at `vbpc` run on 0.5 um, and `xrbp` is 13.5 kOhm. The trim
bench at fast MOS, 1.14 V and 85 C now reads -0.230 to +0.295% after trim over 40 samples, with a drift of
+0.062% on average and a sigma of 0.086% (`signoff sim`, extracted core, commit 690ca70). Over 40 samples at each
of the twelve crossings the trimmed ratio stays within -0.316 to +0.382% (the crossed corners note, Trimmed ratio
at every crossing).
