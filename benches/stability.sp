* stability: loop gain of both loops of both shapers in place, by Tian probes
.include ../circuits/channel.sp
.include fixture.sp

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
xcore in hg lg hgn lgn vcm ibhg iblg b0 b1 b2 b3 b4 b5 vdd 0 channel_core
xpins b0 b1 b2 b3 b4 b5 code_pins code=32 level={vdd}

* PMT anode at rest
cpmt anode 0 10p
rpmt anode 0 1meg
rseries anode in 10

* HG shaper, opened at its outputs and between CMO and CMI
xshaper_hg hg hgn outhg_p outhg_n fbhg_p fbhg_n cmo_hg cmi_hg vcm ibhg vdd 0 shaper_open
xadc_hg outhg_p outhg_n adc_load
vprobe_hg_p fbhg_p outhg_p dc 0 ac 0
iprobe_hg_p 0 outhg_p dc 0 ac 0
vprobe_hg_n fbhg_n outhg_n dc 0 ac 0 180
iprobe_hg_n 0 outhg_n dc 0 ac 0 180
vprobe_hg_cm cmi_hg cmo_hg dc 0 ac 0
iprobe_hg_cm 0 cmo_hg dc 0 ac 0

* LG shaper, opened at its outputs and between CMO and CMI
xshaper_lg lg lgn outlg_p outlg_n fblg_p fblg_n cmo_lg cmi_lg vcm iblg vdd 0 shaper_open
xadc_lg outlg_p outlg_n adc_load
vprobe_lg_p fblg_p outlg_p dc 0 ac 0
iprobe_lg_p 0 outlg_p dc 0 ac 0
vprobe_lg_n fblg_n outlg_n dc 0 ac 0 180
iprobe_lg_n 0 outlg_n dc 0 ac 0 180
vprobe_lg_cm cmi_lg cmo_lg dc 0 ac 0
iprobe_lg_cm 0 cmo_lg dc 0 ac 0


.control
* each loop: a voltage and a current injection, combined as T = (Tv Ti - 1) / (Tv + Ti + 2)
* CM loop gain at 10 Hz and at 5 MHz, where the shaped pulse has its energy
* HG differential loop
alter @vprobe_hg_p[acmag] = 1
alter @vprobe_hg_n[acmag] = 1
ac dec 40 1 10g
alter @vprobe_hg_p[acmag] = 0
alter @vprobe_hg_n[acmag] = 0
alter @iprobe_hg_p[acmag] = 1
alter @iprobe_hg_n[acmag] = 1
ac dec 40 1 10g
alter @iprobe_hg_p[acmag] = 0
alter @iprobe_hg_n[acmag] = 0
let tv = -(ac1.v(outhg_p) - ac1.v(outhg_n)) / (ac1.v(fbhg_p) - ac1.v(fbhg_n))
let iv = ac2.i(vprobe_hg_n) - ac2.i(vprobe_hg_p)
let ti = (2 - iv) / iv
let t = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(t)
let loop_phase = 180 / pi * cph(t)
meas ac gain_db find loop_db at=10
meas ac crossing when loop_db=0 fall=last
meas ac phase find loop_phase at=crossing
let margin = 180 + phase
echo "hg_diff_loop_gain_db = $&gain_db"
echo "hg_diff_crossing_hz = $&crossing"
echo "pm_diff_deg = $&margin"

* HG common-mode loop
alter @vprobe_hg_cm[acmag] = 1
ac dec 40 1 10g
alter @vprobe_hg_cm[acmag] = 0
alter @iprobe_hg_cm[acmag] = 1
ac dec 40 1 10g
alter @iprobe_hg_cm[acmag] = 0
let tv = -ac3.v(cmo_hg) / ac3.v(cmi_hg)
let iv = -ac4.i(vprobe_hg_cm)
let ti = (1 - iv) / iv
let t = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(t)
let loop_phase = 180 / pi * cph(t)
meas ac gain_db find loop_db at=10
meas ac crossing when loop_db=0 fall=last
meas ac phase find loop_phase at=crossing
let margin = 180 + phase
meas ac band_gain_db find loop_db at=5e6
echo "hg_cm_loop_gain_db = $&gain_db"
echo "hg_cm_loop_gain_5mhz_db = $&band_gain_db"
echo "hg_cm_crossing_hz = $&crossing"
echo "pm_cm_deg = $&margin"

* LG differential loop
alter @vprobe_lg_p[acmag] = 1
alter @vprobe_lg_n[acmag] = 1
ac dec 40 1 10g
alter @vprobe_lg_p[acmag] = 0
alter @vprobe_lg_n[acmag] = 0
alter @iprobe_lg_p[acmag] = 1
alter @iprobe_lg_n[acmag] = 1
ac dec 40 1 10g
alter @iprobe_lg_p[acmag] = 0
alter @iprobe_lg_n[acmag] = 0
let tv = -(ac5.v(outlg_p) - ac5.v(outlg_n)) / (ac5.v(fblg_p) - ac5.v(fblg_n))
let iv = ac6.i(vprobe_lg_n) - ac6.i(vprobe_lg_p)
let ti = (2 - iv) / iv
let t = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(t)
let loop_phase = 180 / pi * cph(t)
meas ac gain_db find loop_db at=10
meas ac crossing when loop_db=0 fall=last
meas ac phase find loop_phase at=crossing
let margin = 180 + phase
echo "lg_diff_loop_gain_db = $&gain_db"
echo "lg_diff_crossing_hz = $&crossing"
echo "pm_diff_deg = $&margin"

* LG common-mode loop
alter @vprobe_lg_cm[acmag] = 1
ac dec 40 1 10g
alter @vprobe_lg_cm[acmag] = 0
alter @iprobe_lg_cm[acmag] = 1
ac dec 40 1 10g
alter @iprobe_lg_cm[acmag] = 0
let tv = -ac7.v(cmo_lg) / ac7.v(cmi_lg)
let iv = -ac8.i(vprobe_lg_cm)
let ti = (1 - iv) / iv
let t = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(t)
let loop_phase = 180 / pi * cph(t)
meas ac gain_db find loop_db at=10
meas ac crossing when loop_db=0 fall=last
meas ac phase find loop_phase at=crossing
let margin = 180 + phase
meas ac band_gain_db find loop_db at=5e6
echo "lg_cm_loop_gain_db = $&gain_db"
echo "lg_cm_loop_gain_5mhz_db = $&band_gain_db"
echo "lg_cm_crossing_hz = $&crossing"
echo "pm_cm_deg = $&margin"

.endc
