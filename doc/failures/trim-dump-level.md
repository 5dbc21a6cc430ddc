# Trim weights pulled low with DUMP at ground

**Seen.** With the trim's DUMP pin tied to VSS the bit weights fell 1.5 to 3%, the span shrank to -5.19/+5.19% and the
trim became about half an LSB non-linear in code.

**Cause.** The 64 split cascodes share one source node, and the share each takes follows its drain voltage through DIBL.
A dump side at 0 V against an LG side at 0.5 V tilts the split.

**Fix.** The bias block holds DUMP with an NMOS diode on 10 uA of standing current, which keeps it between 0.42 and
0.54 V over corners while the dump adds up to 9 uA at the peak. `trim_span` now reads -5.27/+5.11% at typical.

**Moved to VCM.** The LG input now rests at the shaper's input reference, VCM, and VCM is being moved up from 0.5 V.
The NMOS diode could not follow it. DUMP is now held by a follower: an NMOS pair compares DUMP with VCM and drives the
DUMP sink through two mirrors, against four bias units of standing current (40 uA) matched to the sink at balance, with
2 pF on DUMP as the dominant pole. A DC sweep of the bias alone, with 0 to 9 uA pushed into DUMP, gives DUMP - VCM of
-11 to +12 mV at typical, -10 to +22 mV at slow hot, -1 to +24 mV at slow cold and -13 to +4 mV at fast cold.
