* shaper_amp: fully differential folded-cascode amplifier, CMFB on the input common mode
.subckt shaper_amp INP INN OUTP OUTN VCM CMO CMI IBIAS VDD VSS

* Mirrored devices keep equal finger widths, because the kit gives a 10 um
* finger about 25% more current per um than a 5 um one. Unit is 20 uA: top
* sources 36, tail 48, sinks 12 (3x the 4-unit CMO diode), so 36 = 48/2 + 12.

* bias reference
* IBIAS, vbp and vtail reach their users through RC filters at 1 to 4 MHz. Their noise drives
* both outputs alike, and any difference between the two inputs' capacitance turns that common
* mode into signal. vbp and vtail stay at 5 kOhm for the output common mode's start-up.
xrfilter_ibias IBIAS ibias_filtered VSS rsil w=0.5u l=1786u $ 25 kOhm
xcfilter_ibias ibias_filtered VSS cap_cmim w=36.5u l=36.5u $ 2 pF
xrfilter_vbp vbp vbp_filtered VSS rsil w=0.5u l=364u $ 5 kOhm, beside 2 pF and the top-source gates
xcfilter_vbp vbp_filtered VDD cap_cmim w=36.5u l=36.5u $ 2 pF
xrfilter_vtail vtail vtail_filtered VSS rsil w=0.5u l=364u $ 5 kOhm, beside 2 pF and the tail gate
xcfilter_vtail vtail_filtered VSS cap_cmim w=36.5u l=36.5u $ 2 pF

xmb0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=2u $ 10 uA diode, long to cut DIBL
xmb1 vbp ibias_filtered VSS VSS sg13_lv_nmos w=8u l=2u ng=2 $ 20 uA
xmp0 vbpx vbp VDD VDD sg13_lv_pmos w=10u l=1u $ top-source unit, 20 uA
xmp0c vbp vbpc vbpx VDD sg13_lv_pmos w=20u l=0.5u ng=2 $ holds the unit at the top-source drain voltage

* tail replica
* The tail is close to triode at slow cold, so its gate comes from a replica
* input device at VCM stacked on a replica tail. The main tail then carries
* its exact ratio at the resting common mode, saturated or not.
xmp1 repx vbp_filtered VDD VDD sg13_lv_pmos w=30u l=1u ng=3 $ three units, 60 uA
xmp1c vtail vbpc repx VDD sg13_lv_pmos w=60u l=0.5u ng=6 $ three cascode units
xmri vtail VCM reptail VSS sg13_lv_nmos w=40u l=0.5u ng=4 $ input pair density, 1.5 uA/um
xmrt reptail vtail VSS VSS sg13_lv_nmos w=30u l=2u ng=6 $ tail density, 2 uA/um

* sink drain reference
xmp2 vbnc vbp_filtered VDD VDD sg13_lv_pmos w=10u l=1u $ 20 uA
xmbc vbnc vbnc ncasrc VSS sg13_lv_nmos w=10u l=2u ng=2 $ same density as xmndc
xrbn ncasrc VSS VSS rsil w=0.5u l=643u $ 9 kOhm, 0.18 V across the sinks

* PMOS cascode bias
xmb2 vbpc ibias_filtered VSS VSS sg13_lv_nmos w=8u l=2u ng=2 $ 20 uA
xmbp vbpc vbpc pcasrc VDD sg13_lv_pmos w=20u l=0.5u ng=2 $ cascode density, 1 uA/um
xrbp VDD pcasrc VSS rsil w=0.5u l=964u $ 13.5 kOhm, 0.26 V across the top sources, 0.2 to 0.31 V over corners

* input pair and tail
* The pair is near weak inversion, so its gm follows the current and not the width.
xm1 foldn INP tail VSS sg13_lv_nmos w=320u l=0.5u ng=32 $ 480 uA, gm over the top sources' noise
xm2 foldp INN tail VSS sg13_lv_nmos w=320u l=0.5u ng=32
xmt tail vtail_filtered VSS VSS sg13_lv_nmos w=480u l=2u ng=96 $ 960 uA, 16x replica

* top sources
xmtp1 foldn vbp_filtered VDD VDD sg13_lv_pmos w=360u l=1u ng=36 $ 720 uA, 36x unit
xmtp2 foldp vbp_filtered VDD VDD sg13_lv_pmos w=360u l=1u ng=36

* PMOS cascodes
* The cascodes and every unit cascoded at vbpc run at 1 uA/um on 0.5 um, so they
* stay saturated at fast MOS, 1.14 V and 85 C, where the outputs rest only 0.52 V
* below VDD. Longer or denser cascodes there let the shaper gain, and with it the
* trimmed ratio, move with the corner. Wider ones add noise at the fold nodes.
xmcp1 OUTN vbpc foldn VDD sg13_lv_pmos w=240u l=0.5u ng=24 $ 240 uA, 1 uA/um for a low saturation voltage
xmcp2 OUTP vbpc foldp VDD sg13_lv_pmos w=240u l=0.5u ng=24

* NMOS cascodes and CM-controlled sinks
* OUTN sinks the whole anode current plus the load charge, so the sinks run at
* 240 uA and the cascodes are regulated to get the gain back.
xmcn1 OUTN gaten sinkn VSS sg13_lv_nmos w=120u l=0.5u ng=24 $ 240 uA, 2 uA/um for a low saturation voltage
xmcn2 OUTP gatep sinkp VSS sg13_lv_nmos w=120u l=0.5u ng=24
xmsk1 sinkn CMI VSS VSS sg13_lv_nmos w=60u l=0.5u ng=12 $ 3x the CMO diode, short for a fast CMO node
xmsk2 sinkp CMI VSS VSS sg13_lv_nmos w=60u l=0.5u ng=12

* cascode regulation, OUTN side
xmra0 regtn vbp_filtered VDD VDD sg13_lv_pmos w=10u l=1u $ 20 uA
xmra1 gaten sinkn regtn VDD sg13_lv_pmos w=10u l=2u $ strong inversion lifts the tail and keeps drain headroom
xmra2 regdn ncasrc regtn VDD sg13_lv_pmos w=10u l=2u $ holds sinkn at ncasrc
xmra3 regdn regdn VSS VSS sg13_lv_nmos w=5u l=2u $ long load for gain
xmra4 gaten regdn VSS VSS sg13_lv_nmos w=5u l=2u

* cascode regulation, OUTP side
xmrb0 regtp vbp_filtered VDD VDD sg13_lv_pmos w=10u l=1u
xmrb1 gatep sinkp regtp VDD sg13_lv_pmos w=10u l=2u
xmrb2 regdp ncasrc regtp VDD sg13_lv_pmos w=10u l=2u
xmrb3 regdp regdp VSS VSS sg13_lv_nmos w=5u l=2u
xmrb4 gatep regdp VSS VSS sg13_lv_nmos w=5u l=2u

* CM sense on the inputs, two degenerated pairs against VCM
* The signal enters INP alone, so we hold the inputs rather than the outputs. Any charge the
* input node would take stays in the feedback, and OUTP rests at VCM while OUTN carries the swing.
* The CMFB transconductance is the sink current over (I R + 2 n Vt) of a sense device, so the
* chain runs at twice its first current with about a quarter of the degeneration, and its nodes get
* faster at the same widths.
xms1 cmsense INP cms1 VSS sg13_lv_nmos w=20u l=0.5u ng=2 $ 20 uA, 1 uA/um
xms2 cmref VCM cms2 VSS sg13_lv_nmos w=20u l=0.5u ng=2
xrs12 cms1 cms2 VSS rsil w=0.5u l=197u $ 2.7 kOhm, 54 mV of I R against 80 mV of 2 n Vt
xms3 cmsense INN cms3 VSS sg13_lv_nmos w=20u l=0.5u ng=2
xms4 cmref VCM cms4 VSS sg13_lv_nmos w=20u l=0.5u ng=2
xrs34 cms3 cms4 VSS rsil w=0.5u l=197u
xmt1 cms1 vtail_filtered VSS VSS sg13_lv_nmos w=10u l=2u ng=2 $ 20 uA each
xmt2 cms2 vtail_filtered VSS VSS sg13_lv_nmos w=10u l=2u ng=2
xmt3 cms3 vtail_filtered VSS VSS sg13_lv_nmos w=10u l=2u ng=2
xmt4 cms4 vtail_filtered VSS VSS sg13_lv_nmos w=10u l=2u ng=2
xmpa sensex cmsense VDD VDD sg13_lv_pmos w=10u l=0.5u $ 40 uA, short and dense for a fast cmsense node
xmpac cmsense vbpc sensex VDD sg13_lv_pmos w=40u l=0.5u ng=4 $ two cascode units
xmpb refx cmref VDD VDD sg13_lv_pmos w=10u l=0.5u $ matching load on the reference side
xmpbc cmref vbpc refx VDD sg13_lv_pmos w=40u l=0.5u ng=4

* CM error output
* Every PMOS here and in the bias units is cascoded at vbpc, so all of them sit
* at the top-source drain voltage. The CM offset is the residue of the folded
* current balance divided by the CMFB transconductance.
xmpc cmox cmsense VDD VDD sg13_lv_pmos w=20u l=0.5u ng=2 $ 80 uA at balance
xmpcc CMO vbpc cmox VDD sg13_lv_pmos w=80u l=0.5u ng=8 $ four cascode units
xmnd ndx CMO VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 $ sink density, 4 uA/um
xmndc CMO vbnc ndx VSS sg13_lv_nmos w=40u l=2u ng=8 $ same drain voltage as the sinks

.ends shaper_amp
