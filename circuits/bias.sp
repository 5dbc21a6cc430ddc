* bias: beta-multiplier reference with start-up, and every bias line of the channel
.subckt bias VDD VSS IBHG IBLG VCM VG VBN VCN VCP DUMP

* core
* Every PMOS source is four mirror fingers (2u/1u) at 2.5 uA, so it can sit under VCP cascodes.
xpcore1 ngate pgate VDD VDD sg13_lv_pmos w=8u l=1u ng=4
xpcore2 pgate pgate VDD VDD sg13_lv_pmos w=8u l=1u ng=4
xncore1 ngate ngate VSS VSS sg13_lv_nmos w=10u l=1u $ weak inversion at 10 uA
xncore2 pgate ngate core_sense VSS sg13_lv_nmos w=80u l=1u ng=8 $ K = 8, drop n*Vt*ln(8) over xrcore
xrcore core_sense VSS VSS rsil w=0.5u l=654u $ 9 kOhm, 10.3 uA per branch at tt

* start-up
xpstart startup_gate VSS VDD VDD sg13_lv_pmos w=0.15u l=10u $ weak pull-up, about 0.6 uA
xnstart_sense startup_gate ngate VSS VSS sg13_lv_nmos w=2u l=1u $ 1/5 of xncore1, releases at a few uA of core current
xnstart pgate startup_gate startup_sense VSS sg13_lv_nmos w=1u l=0.5u
xrstart startup_sense VSS VSS rsil w=0.5u l=363u $ 5 kOhm, its drop reads the start-up current

* shaper bias currents
xphg hg_mid pgate VDD VDD sg13_lv_pmos w=8u l=1u ng=4
xphg_casc IBHG VCP hg_mid VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ one mirror cascode per finger
xplg lg_mid pgate VDD VDD sg13_lv_pmos w=8u l=1u ng=4
xplg_casc IBLG VCP lg_mid VDD sg13_lv_pmos w=16u l=0.5u ng=4

* VBN
* Two fingers of the conveyor's 6.25u/1u sink finger at 12.5 uA, so every sink copies this unit.
xpbn bn_mid pgate VDD VDD sg13_lv_pmos w=10u l=1u ng=5 $ five core fingers, 12.5 uA
xpbn_casc vbn_raw VCP bn_mid VDD sg13_lv_pmos w=20u l=0.5u ng=5 $ one cascode per finger
xnbn vbn_raw vbn_raw bn_degeneration VSS sg13_lv_nmos w=12.5u l=1u ng=2 $ two sink fingers
xrbn bn_degeneration VSS VSS rsil w=0.5u l=583u $ 8 kOhm, 0.1 V as in the sink
* VBN noise is copied into the signal, so we filter it as far as the start-up time allows.
xrbn_filter vbn_raw VBN VSS rsil w=0.5u l=728u $ 10 kOhm
xcbn VBN VSS cap_cmim w=54.8u l=54.8u $ 4.5 pF beside 1.5 pF of gates, tau 60 ns

* VCN
xpcn cn_mid pgate VDD VDD sg13_lv_pmos w=8u l=1u ng=4
xpcn_casc VCN VCP cn_mid VDD sg13_lv_pmos w=16u l=0.5u ng=4
xncn VCN VCN cn_source VSS sg13_lv_nmos w=10u l=0.5u $ cascode unit at 10 uA
xrcn cn_source VSS VSS rsil w=0.5u l=1966u $ 27 kOhm, sink unit drain near 0.27 V

* VG
* No cascode on this source because vg_raw sits near 0.8 V, above the VCP cascode range.
* VG noise moves IN across the anode capacitance, so the branch runs at 80 uA: the source's
* noise voltage on the diode side falls as the square root of the current.
* IN rests near 0.40 V at typical and 0.31 to 0.42 V over the four corners of the specification
* (in_op of the start-up bench).
xpvg vg_raw pgate VDD VDD sg13_lv_pmos w=64u l=1u ng=32 $ 32 core fingers, 80 uA
xnvg vg_raw vg_raw vg_source VSS sg13_lv_nmos w=44u l=0.13u ng=8 $ 8 conveyor fingers, its density
xrvg vg_source VSS VSS rsil w=0.5u l=332u $ 4.56 kOhm, sets the IN level
xrvg_filter vg_raw VG VSS rsil w=0.5u l=727u $ 10 kOhm, beside about 5 kOhm of diode side
xcvg VG VSS cap_cmim w=73u l=73u $ 8 pF, tau 0.12 us at tt as before

* VCP
* VDD - VCP is about twice the Vsg of a wide PMOS in weak inversion, from a Vsg multiplier fed
* by the core current, so it follows the cascodes over process and temperature and not VDD. Part
* of the multiplier is rsil against rppd (3100 against 170 ppm/K), which lifts the drop at slow hot,
* where the cascode window sits some 45 mV above fast cold's. The kit moves both resistors together,
* and a crossed pair at typical (rsil at its high corner, rppd at its low one) moves the drop by 9 mV.
* The sink is degenerated and VCP carries 50 pF because the multiplier's resistors and the core
* noise copied by the sink would otherwise add about 0.35 fC to the HG noise. VCP still settles
* within 1.9 us at every corner. Adjust the level with xrcp_ptat (about 75 mV per kOhm).
xpcp cp_drain cp_gate VDD VDD sg13_lv_pmos w=384u l=0.5u ng=96 $ 96 cascode fingers at 0.4 uA, weak inversion
xrcp_gate VDD cp_gate VSS rppd w=1u l=38.5u $ 10 kOhm, 34 uA
xrcp_sil cp_gate cp_mid VSS rsil w=0.5u l=327u $ 4.5 kOhm, 0.45 Vsg that grows with temperature
xrcp_ppd cp_mid cp_drain VSS rppd w=1u l=23.1u $ 6 kOhm, 0.6 Vsg
xrcp_ptat cp_drain VCP VSS rsil w=0.5u l=18u $ 0.26 kOhm, level trim
xncp VCP ngate cp_sink VSS sg13_lv_nmos w=540u l=1u ng=54 $ 76 uA with 84 mV of degeneration
xrcp_sink cp_sink VSS VSS rsil w=0.5u l=80u $ 1.1 kOhm, cuts the copied core noise by about 3
xccp VCP VSS cap_cmim w=183u l=183u $ 50 pF beside 16 pF of cascode gates

* VCM
* The shaper inputs rest at VCM and OUTN falls about 0.32 V below it at full scale, so VCM sits
* as high as the mirror's output fingers allow (0.45 V below VDD at slow hot). A plain share of
* VDD gives 0.62 V at 1.14 V, 0.65 V at 1.2 V and 0.68 V at 1.26 V.
xrcm_supply VDD VCM VSS rsil w=0.5u l=5110u $ 70 kOhm
xrcm_ground VCM VSS VSS rsil w=0.5u l=6000u $ 82 kOhm, VCM at 0.54 VDD
xccm VCM VSS cap_cmim w=36.5u l=36.5u $ 2 pF, tau 76 ns so that VCM is not the last line to settle

* trim dump
* The trim's split follows its drain voltage through the cascodes' DIBL, so DUMP must sit at the
* LG rest level, which is VCM. A follower senses VCM at a gate, so VCM can be retuned freely:
* the pair's DUMP side drives the sink xndump through two mirrors, and 40 uA of standing current
* keeps about 0.5 mS at DUMP while the dump adds up to 9 uA at the peak.
xndump_tail dump_tail ngate VSS VSS sg13_lv_nmos w=20u l=1u ng=2 $ two core units, 20 uA
xndump_sense dump_sense DUMP dump_tail VSS sg13_lv_nmos w=20u l=2u ng=2 $ long for a low threshold at 0.5 V
xndump_ref dump_ref VCM dump_tail VSS sg13_lv_nmos w=20u l=2u ng=2
xpdump_sense dump_sense dump_sense VDD VDD sg13_lv_pmos w=8u l=1u ng=4 $ bias-unit fingers at 10 uA
xpdump_ref dump_ref dump_ref VDD VDD sg13_lv_pmos w=8u l=1u ng=4 $ same drain voltage on both sides
xpdump_copy dump_mirror dump_sense VDD VDD sg13_lv_pmos w=8u l=1u ng=4 $ 1:1 copy of the DUMP side
xndump_mirror dump_mirror dump_mirror VSS VSS sg13_lv_nmos w=4u l=1u ng=2 $ 2 um fingers, as the sink
xndump DUMP dump_mirror VSS VSS sg13_lv_nmos w=16u l=1u ng=8 $ four times xndump_mirror, 40 uA at balance

* DUMP standing current, four bias units under VCP cascodes
* It matches xndump at balance (twice the tail's half), so DUMP rests at VCM.
xpdump dump_mid pgate VDD VDD sg13_lv_pmos w=32u l=1u ng=16 $ four bias units, 40 uA
xpdump_casc DUMP VCP dump_mid VDD sg13_lv_pmos w=64u l=0.5u ng=16 $ one cascode per finger
xcdump DUMP VSS cap_cmim w=36.5u l=36.5u $ 2 pF, dominant pole of the follower

.ends bias
