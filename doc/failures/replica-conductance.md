# Replica sink conductance on the HG input

**Seen.** The `conductance` bench read 1.47 uS on the HG shaper input at typical and 1.62 uS at fast cold, against
0.5 uS. The mirror side alone leaves 0.04 uS.

**Cause.** The 100 uA replica sink sits 0.04 V from the edge of saturation and its 0.5 um cascode has an intrinsic gain
of about 17, all inside the 0.4 V between the degeneration and the shaper input.

**Attempts.** A 1 um cascode gave 1.12 uS. Sweeping VCN with a 400u/2u cascode gave at best 0.88 uS, because a higher
VCN starves the cascode. A 2 um sink on top gave 0.72 uS, but the sink must stay a unit of the conveyor's array. The
400u/2u cascode is kept and the row stays pending. A regulated cascode is the next step.

**Shaper inputs held at 0.62 V.** With the shaper rework the inputs rest near 0.62 V, which gives the
replica sink and cascode 0.12 V more. At fast_1p26V_m20C and 100 uA of standing current, the HG
input read 0.73 uS with a 50u/0.5u cascode, 0.61 uS with 50u/1u and 0.49 to 0.50 uS with 100u/2u.
The replica now uses 2 um cascodes (100u/2u on HG, 12.5u/2u on LG) and a 87.5u/2u LG dummy. The
`conductance` bench reads 0.447 uS at typ_1p20V_27C and 0.509 uS at fast_1p26V_m20C on HG, so fast
cold still misses by 2%. The input capacitances read 1.189 and 1.211 pF at typical and 1.227 and
1.183 pF at fast cold (HG, LG).
