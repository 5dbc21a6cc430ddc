# Trim layout: coupling from FEED and the untrimmed ratio

**FEED coupled into LG.** The first drawing took every unit's source down to a Metal1 FEED bar under the row, and
every drain crossed that bar on Metal2 on its way to the LG and DUMP tracks. DRC and LVS passed, but the extraction
held 7.5 fF between FEED and LG. At code 0, where no LG unit conducts, the trim_share bench read an LG current of 1.52
LSB of the FEED pulse at its peak, against 0.028 LSB on the schematic, and with the capacitance between FEED and LG
removed from the merged netlist it read 0.015 LSB. FEED swings by about 0.1 V over the pulse, and that swing drove the
coupled current.

Taking FEED up to a Metal3 track over the row instead raised the coupling to 13.5 fF, because every drain then faced
the next unit's source across a 0.56 um gap. A test of ten units in Magic alone gave 0.1 fF between FEED and LG per
unit at the 1.44 um pitch and 0.02 fF at a 3 um pitch. Every other unit is now drawn with source and drain exchanged,
so neighbours face source to source or drain to drain, and the LG track is the farthest from the row. FEED to LG is
3.1 fF and the peak share at code 0 reads 0.63 LSB at typical (0.56 to 0.73 over the corners).

The row judges the share of the charge in the 50 ns after the pulse starts, which is what the LG shaper's peak takes
in, and that share is within 0.02 LSB at every code and corner. The peak share is printed beside it.

**Untrimmed ratio moved by half an LSB.** With the drawn trim, the trim bench at typ_1p20V_27C without mismatch read
an untrimmed ratio error of 0.245% against 0.158% with the trim's schematic (the other cells drawn in both), and the
procedure chose code 34 instead of 33, leaving -0.079% against -0.007%. The DC span (trim_span) moved by under
0.001%, so the weights are right and the shift is dynamic. The drawn FEED node carries 66 fF of wiring, which the
schematic does not have, and gate lg5 carries 146 fF against 29 fF on gate lg0. Which of them lowers the LG peak was
not analysed. The code search takes the offset out at typical, and the trimmed ratio over the corners with 10
samples was not run on this drawing.
