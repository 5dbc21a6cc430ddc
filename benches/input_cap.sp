* input_cap: shift of the untrimmed HG/LG ratio with 1 pF added on either shaper input
.include ../circuits/channel.sp
.include fixture.sp

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
xpins b0 b1 b2 b3 b4 b5 code_pins code=32 level={vdd}

* Three channels side by side, each built from channel_core and two shapers so that the
* shaper inputs are top-level nets. Only the extra 1 pF differs.
.subckt input_cap_channel IN HG LG OUTHG_P OUTHG_N OUTLG_P OUTLG_N B0 B1 B2 B3 B4 B5 VDD VSS
xcore IN HG LG HGN LGN VCM IBHG IBLG B0 B1 B2 B3 B4 B5 VDD VSS channel_core
xshaper_hg HG HGN OUTHG_P OUTHG_N VCM IBHG VDD VSS shaper
xshaper_lg LG LGN OUTLG_P OUTLG_N VCM IBLG VDD VSS shaper
xadc_hg OUTHG_P OUTHG_N adc_load
xadc_lg OUTLG_P OUTLG_N adc_load
.ends input_cap_channel

* 0.5 pC at 300 ns and 4 pC at 1000 ns, through the PMT anode of each channel
.param qa=0.5p qb=4p
.subckt pmt IN params: qa=0.5p qb=4p
ipmt anode 0 pwl(0 0 300n 0 304n {qa/20n} 340n 0 1000n 0 1004n {qb/20n} 1040n 0)
cpmt anode 0 10p
rpmt anode 0 1meg
rseries anode IN 10
.ends pmt

xnominal in0 hg0 lg0 hgp0 hgn0 lgp0 lgn0 b0 b1 b2 b3 b4 b5 vdd 0 input_cap_channel
xpmt0 in0 pmt qa={qa} qb={qb}
xextra_hg in1 hg1 lg1 hgp1 hgn1 lgp1 lgn1 b0 b1 b2 b3 b4 b5 vdd 0 input_cap_channel
xpmt1 in1 pmt qa={qa} qb={qb}
cextra_hg hg1 0 1p
xextra_lg in2 hg2 lg2 hgp2 hgn2 lgp2 lgn2 b0 b1 b2 b3 b4 b5 vdd 0 input_cap_channel
xpmt2 in2 pmt qa={qa} qb={qb}
cextra_lg lg2 0 1p

.option method=gear reltol=1e-4
.save v(hgp0) v(hgn0) v(lgp0) v(lgn0) v(hgp1) v(hgn1) v(lgp1) v(lgn1) v(hgp2) v(hgn2) v(lgp2) v(lgn2)

.control
tran 0.2n 1150n 0 0.2n

* peaks against their own baselines, slope from 0.5 to 4 pC
let ratios = vector(3)
let k = 0
repeat 3
  let hg = v(hgp$&k) - v(hgn$&k)
  let lg = v(lgp$&k) - v(lgn$&k)
  meas tran hg_base_a avg hg from=250n to=300n
  meas tran hg_top_a max hg from=300n to=400n
  meas tran hg_base_b avg hg from=950n to=1000n
  meas tran hg_top_b max hg from=1000n to=1100n
  meas tran lg_base_a avg lg from=250n to=300n
  meas tran lg_top_a max lg from=300n to=400n
  meas tran lg_base_b avg lg from=950n to=1000n
  meas tran lg_top_b max lg from=1000n to=1100n
  let hg_slope = (hg_top_b - hg_base_b) - (hg_top_a - hg_base_a)
  let lg_slope = (lg_top_b - lg_base_b) - (lg_top_a - lg_base_a)
  let ratios[k] = hg_slope / lg_slope
  let k = k + 1
end

let ratio_nominal = ratios[0]
let shift_hg = abs(ratios[1] / ratios[0] - 1) * 100
let shift_lg = abs(ratios[2] / ratios[0] - 1) * 100
echo "ratio_nominal = $&ratio_nominal"
echo "ratio_shift_pct = $&shift_hg"
echo "ratio_shift_pct = $&shift_lg"
.endc
