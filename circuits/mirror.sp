* mirror: low-voltage cascode PMOS mirror, 760 diode fingers to 380 HG, 45 LG and 5 trim feed
.subckt mirror VDD DRAIN HG LG FEED VCP HGN LGN

* Every finger is 2u/1u with its own 4u/0.5u cascode at VCP. The common gate is the diode
* cascode's drain, so the diode fingers sit near the output fingers' Vsd and the ratio is set by
* finger counts. At rest the diode cascode runs close to triode, so VDD - VCP must stay inside a
* window that is only about 20 mV wide at fast cold.
* The 2 um2 fingers hold the untrimmed ratio sigma near 0.35%. Fingers of 0.5 um2 would win back
* the 2.5% of HG peak that the slower gate pole costs at 100 uA, but double that sigma, and the
* trimmed residual at -20 C and 85 C grows with it.

* Each branch is written as devices of at most 38 fingers. PSP devices of a few hundred fingers
* stall ngspice's gmin stepping and, at tight tolerances, its source stepping as well, so the
* channel's operating point would rest on the transient fallback.

* diode, 760 fingers
xdiode0 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38 $ 2u/1u fingers, ratio sigma about 0.35%
xdiode1 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode2 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode3 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode4 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode5 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode6 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode7 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode8 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode9 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode10 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode11 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode12 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode13 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode14 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode15 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode16 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode17 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode18 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode19 DIODE DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xdiode_cas0 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas1 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas2 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas3 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas4 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas5 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas6 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas7 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas8 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas9 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas10 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas11 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas12 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas13 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas14 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas15 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas16 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas17 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas18 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38
xdiode_cas19 DRAIN VCP DIODE VDD sg13_lv_pmos w=152u l=0.5u ng=38

* high gain, 380 fingers (1/2)
xhg0 HGS DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xhg1 HGS DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xhg2 HGS DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xhg3 HGS DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xhg4 HGS DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xhg5 HGS DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xhg6 HGS DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xhg7 HGS DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xhg8 HGS DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xhg9 HGS DRAIN VDD VDD sg13_lv_pmos w=76u l=1u ng=38
xhg_cas0 HG VCP HGS VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhg_cas1 HG VCP HGS VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhg_cas2 HG VCP HGS VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhg_cas3 HG VCP HGS VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhg_cas4 HG VCP HGS VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhg_cas5 HG VCP HGS VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhg_cas6 HG VCP HGS VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhg_cas7 HG VCP HGS VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhg_cas8 HG VCP HGS VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhg_cas9 HG VCP HGS VDD sg13_lv_pmos w=152u l=0.5u ng=38

* low gain, 45 fingers (1/16 with the trim's 2.5 at mid code)
xlg LGS DRAIN VDD VDD sg13_lv_pmos w=90u l=1u ng=45
xlg_cas LG VCP LGS VDD sg13_lv_pmos w=180u l=0.5u ng=45

* trim feed, 5 fingers
* The trim's share sits in this array so that it tracks the diode like every other copy. Its
* cascodes are the trim's split units, so FEED is a finger source node, not a drain.
xfeed FEED DRAIN VDD VDD sg13_lv_pmos w=10u l=1u ng=5

* LG input dummies
* Off cascodes on LG make up the drain capacitance of the fingers that HG has more, so both
* shaper inputs see the same loop gain. The count (454) is set on the extracted core, where the
* HG track and the off cascodes' own rows and tracks count as well, so that the conductance
* bench reads the same capacitance on all four shaper inputs.
xlg_dummy0 LG VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlg_dummy1 LG VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlg_dummy2 LG VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlg_dummy3 LG VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlg_dummy4 LG VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlg_dummy5 LG VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlg_dummy6 LG VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlg_dummy7 LG VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlg_dummy8 LG VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlg_dummy9 LG VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlg_dummy10 LG VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlg_dummy11 LG VDD VDD VDD sg13_lv_pmos w=144u l=0.5u ng=36

* twin dummies
* HGN and LGN are the shapers' other inputs. Each carries as much capacitance as its own output, from the
* same off cascodes as the LG dummies, so the CM error that a shaper leaves on its inputs stays common mode
* and the supply reaches both inputs alike. HGN needs only 342, because its twin tracks in the array
* already match the HG wiring; LGN takes 525, as its twins match only the short LG branches.
xhgn_dummy0 HGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhgn_dummy1 HGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhgn_dummy2 HGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhgn_dummy3 HGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhgn_dummy4 HGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhgn_dummy5 HGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhgn_dummy6 HGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhgn_dummy7 HGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xhgn_dummy8 HGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38

xlgn_dummy0 LGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlgn_dummy1 LGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlgn_dummy2 LGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlgn_dummy3 LGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlgn_dummy4 LGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlgn_dummy5 LGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlgn_dummy6 LGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlgn_dummy7 LGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlgn_dummy8 LGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlgn_dummy9 LGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlgn_dummy10 LGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlgn_dummy11 LGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlgn_dummy12 LGN VDD VDD VDD sg13_lv_pmos w=152u l=0.5u ng=38
xlgn_dummy13 LGN VDD VDD VDD sg13_lv_pmos w=124u l=0.5u ng=31

.ends mirror
