* mirror_sweep: LG over diode current gain of the mirror from the standing current to the 50 pC peak
.include ../circuits/channel.sp

* The shapers hold both inputs at VCM (0.54 VDD) during the pulse, so HG and LG stay there at every current.
.param rest_level = {0.54*vdd}
.param standing = 100u
.csparam standing = {standing}

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
xmirror vdd drain hg lg feed vcp hgn lgn mirror
xtrim vdd feed lg dump vcp b0 b1 b2 b3 b4 b5 0 trim
xbias vdd 0 ibhg iblg vcm vg vbn vcn vcp dump bias
rbias_hg ibhg 0 50k
rbias_lg iblg 0 50k

* trim at mid code
vbit5 b5 0 {vdd}
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 0 0
vbit3 b3 0 0
vbit4 b4 0 0

* conveyor current pulled from the diode
idrain drain 0 {standing}

vhg hg 0 {rest_level}
vlg lg 0 {rest_level}
vhgn hgn 0 {rest_level}
vlgn lgn 0 {rest_level}

.control
let peak = standing + 2.5m
dc idrain $&standing $&peak 10u
let gain = deriv(-i(vlg))
let last = length(gain) - 2
let inner = gain[1,last]
let change = abs(inner / inner[0] - 1) * 100
meas dc worst max change
echo "compression_pct = $&worst"
.endc
