# Trim weights pulled low with DUMP at ground

**Seen.** With the trim's DUMP pin tied to VSS the bit weights fell 1.5 to 3%, the span shrank to -5.19/+5.19% and the
trim became about half an LSB non-linear in code.

**Cause.** The 64 split cascodes share one source node, and the share each takes follows its drain voltage through DIBL.
A dump side at 0 V against an LG side at 0.5 V tilts the split.

**Fix.** The bias block holds DUMP with an NMOS diode on 10 uA of standing current, which keeps it between 0.42 and
0.54 V over corners while the dump adds up to 9 uA at the peak. `trim_span` now reads -5.27/+5.11% at typical.
