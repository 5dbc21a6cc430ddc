* trim_span: LG current at codes 0, 32 and 63, at rest and at the 50 pC peak current
.include ../circuits/channel.sp

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
xcore in hg lg hgn lgn vcm ibhg iblg b0 b1 b2 b3 b4 b5 vdd 0 channel_core

* shaper inputs held at their resting common mode, shaper bias inputs loaded
vhg hg 0 {0.54*vdd}
vlg lg 0 {0.54*vdd}
rbias_hg ibhg 0 50k
rbias_lg iblg 0 50k

* trim pins through 1 kOhm, at code 63 first and cleared by alter below
vbit0 drive0 0 {vdd}
vbit1 drive1 0 {vdd}
vbit2 drive2 0 {vdd}
vbit3 drive3 0 {vdd}
vbit4 drive4 0 {vdd}
vbit5 drive5 0 {vdd}
rbit0 drive0 b0 1k
rbit1 drive1 b1 1k
rbit2 drive2 b2 1k
rbit3 drive3 b3 1k
rbit4 drive4 b4 1k
rbit5 drive5 b5 1k

* anode current, DC, at rest and at the 50 pC peak; the replica's share cancels in the difference
ipmt in 0 0

.control
* each gain is the LG current step from rest to the peak, kept as a variable across analyses
dc ipmt 0 2.5m 2.5m
let step = i(vlg)[0] - i(vlg)[1]
set high = "$&step"

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
alter vbit4 dc=0
dc ipmt 0 2.5m 2.5m
let step = i(vlg)[0] - i(vlg)[1]
set mid = "$&step"

alter vbit5 dc=0
dc ipmt 0 2.5m 2.5m
let step = i(vlg)[0] - i(vlg)[1]
set low = "$&step"

let code0_pct = ($low / $mid - 1) * 100
let code63_pct = ($high / $mid - 1) * 100
echo "lg_step_ua = $mid"
echo "code0_pct = $&code0_pct"
echo "code63_pct = $&code63_pct"
.endc
