# Replica sink conductance on the HG input

**Seen.** The `conductance` bench read 1.47 uS on the HG shaper input at typical and 1.62 uS at fast cold, against
0.5 uS. The mirror side alone leaves 0.04 uS.

**Cause.** The 100 uA replica sink sits 0.04 V from the edge of saturation and its 0.5 um cascode has an intrinsic gain
of about 17, all inside the 0.4 V between the degeneration and the shaper input.

**Attempts.** A 1 um cascode gave 1.12 uS. Sweeping VCN with a 400u/2u cascode gave at best 0.88 uS, because a higher
VCN starves the cascode. A 2 um sink on top gave 0.72 uS, but the sink must stay a unit of the conveyor's array. The
400u/2u cascode is kept and the row stays pending. A regulated cascode is the next step.
