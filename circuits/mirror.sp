* mirror: low-voltage cascode PMOS mirror, 760 diode fingers to 380 HG, 45 LG and 5 trim feed
.subckt mirror VDD DRAIN HG LG FEED VCP

* Every finger is 2u/1u with its own 4u/0.5u cascode at VCP. The common gate is the diode
* cascode's drain, so the diode fingers sit near the output fingers' Vsd and the ratio is set by
* finger counts. At rest the diode cascode runs close to triode, so VDD - VCP must stay inside a
* window that is only about 20 mV wide at fast cold.
* The 2 um2 fingers hold the untrimmed ratio sigma near 0.35%. Fingers of 0.5 um2 would win back
* the 2.5% of HG peak that the slower gate pole costs at 100 uA, but double that sigma, and the
* trimmed residual at -20 C and 85 C grows with it.

* diode, 760 fingers
xdiode DIODE DRAIN VDD VDD sg13_lv_pmos w=1520u l=1u ng=760 $ 2u/1u fingers, ratio sigma about 0.35%
xdiode_cas DRAIN VCP DIODE VDD sg13_lv_pmos w=3040u l=0.5u ng=760

* high gain, 380 fingers (1/2)
xhg HGS DRAIN VDD VDD sg13_lv_pmos w=760u l=1u ng=380
xhg_cas HG VCP HGS VDD sg13_lv_pmos w=1520u l=0.5u ng=380

* low gain, 45 fingers (1/16 with the trim's 2.5 at mid code)
xlg LGS DRAIN VDD VDD sg13_lv_pmos w=90u l=1u ng=45
xlg_cas LG VCP LGS VDD sg13_lv_pmos w=180u l=0.5u ng=45

* trim feed, 5 fingers
* The trim's share sits in this array so that it tracks the diode like every other copy. Its
* cascodes are the trim's split units, so FEED is a finger source node, not a drain.
xfeed FEED DRAIN VDD VDD sg13_lv_pmos w=10u l=1u ng=5

* LG input dummies
* Off cascodes on LG make up the drain capacitance of the fingers that HG has more, so both
* shaper inputs see the same loop gain. An off cascode carries less than an on one, so the
* count (491, not 335) matches the two input capacitances at typical, which the conductance
* bench prints.
xlg_dummy LG VDD VDD VDD sg13_lv_pmos w=1964u l=0.5u ng=491

.ends mirror
