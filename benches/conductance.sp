* conductance: small-signal conductance and capacitance that mirror, trim and replica leave on each shaper input
.include ../circuits/channel.sp

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
xcore in hg lg hgn lgn vcm ibhg iblg b0 b1 b2 b3 b4 b5 vdd 0 channel_core
rbias_hg ibhg 0 50k
rbias_lg iblg 0 50k

* trim at mid code
vbit5 b5 0 {vdd}
vbit0 b0 0 0
vbit1 b1 0 0
vbit2 b2 0 0
vbit3 b3 0 0
vbit4 b4 0 0

* idle PMT anode
cpmt in 0 10p
rpmt in 0 1meg

* shaper inputs at VCM (0.54 VDD), where the shapers hold them, each probed in turn; capacitance at 1 MHz
.param rest_level = {0.54*vdd}
vhg hg 0 dc {rest_level} ac 0
vlg lg 0 dc {rest_level} ac 0
vhgn hgn 0 dc {rest_level} ac 0
vlgn lgn 0 dc {rest_level} ac 0

.control
* The kit computes drain junctions when ad is left unset, and they must carry capacitance. Every
* cell on these inputs comes from its extraction, so the bias block's VCP sink stands for the schematics.
op
let bias_sink_cjd_ff = @n.xcore.xbias.xncp.nsg13_lv_nmos[cjd] * 1e15
echo "bias_sink_cjd_ff = $&bias_sink_cjd_ff"

* each input driven alone; the current into its twin gives the coupling between the pair
alter vhg ac=1
ac dec 1 1k 10meg
let into = -vhg#branch
let hg_pf = imag(into[3]) / (2 * pi * real(frequency[3])) * 1e12
echo "hg_input_pf = $&hg_pf"
let conductance = abs(real(into[0])) * 1e6
echo "conductance_us = $&conductance"
let coupling = imag(vhgn#branch[3]) / (2 * pi * real(frequency[3])) * 1e15
echo "hg_hgn_coupling_ff = $&coupling"
alter vhg ac=0

alter vlg ac=1
ac dec 1 1k 10meg
let into = -vlg#branch
let lg_pf = imag(into[3]) / (2 * pi * real(frequency[3])) * 1e12
echo "lg_input_pf = $&lg_pf"
let conductance = abs(real(into[0])) * 1e6
echo "conductance_us = $&conductance"
let coupling = imag(vlgn#branch[3]) / (2 * pi * real(frequency[3])) * 1e15
echo "lg_lgn_coupling_ff = $&coupling"
alter vlg ac=0

alter vhgn ac=1
ac dec 1 1k 10meg
let into = -vhgn#branch
let hgn_pf = imag(into[3]) / (2 * pi * real(frequency[3])) * 1e12
echo "hgn_input_pf = $&hgn_pf"
alter vhgn ac=0

alter vlgn ac=1
ac dec 1 1k 10meg
let into = -vlgn#branch
let lgn_pf = imag(into[3]) / (2 * pi * real(frequency[3])) * 1e12
echo "lgn_input_pf = $&lgn_pf"
alter vlgn ac=0

let input_pf = vector(4)
let input_pf[0] = ac1.hg_pf
let input_pf[1] = ac2.lg_pf
let input_pf[2] = ac3.hgn_pf
let input_pf[3] = ac4.lgn_pf
let spread = vecmax(input_pf) - vecmin(input_pf)
echo "input_cap_spread_pf = $&spread"
.endc
