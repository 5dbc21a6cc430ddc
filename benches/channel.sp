* channel: HG full scale at 6.25 pC, then LG full scale at 50 pC
.include ../circuits/channel.sp
.include fixture.sp

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
xdut in outhg_p outhg_n outlg_p outlg_n b0 b1 b2 b3 b4 b5 vdd 0 channel
xpins b0 b1 b2 b3 b4 b5 code_pins code=32 level={vdd}
xadc_hg outhg_p outhg_n adc_load
xadc_lg outlg_p outlg_n adc_load

* PMT anode: triangular current pulled out of IN, 10 pF and 1 MOhm across it, 10 Ohm in series
.param q1=6.25p q2=50p
ipmt anode 0 pwl(0 0 300n 0 304n {q1/20n} 340n 0 1000n 0 1004n {q2/20n} 1040n 0)
cpmt anode 0 10p
rpmt anode 0 1meg
rseries anode in 10

.option method=gear reltol=1e-4
.save v(outhg_p) v(outhg_n) v(outlg_p) v(outlg_n)

.control
tran 0.2n 1150n 0 0.2n
let hg = v(outhg_p) - v(outhg_n)
let lg = v(outlg_p) - v(outlg_n)

* each peak against its own baseline
meas tran hg_base avg hg from=250n to=300n
meas tran hg_top max hg from=300n to=400n
meas tran hg_peak_at max_at hg from=300n to=400n
meas tran lg_base avg lg from=950n to=1000n
meas tran lg_top max lg from=1000n to=1100n
let hg_fullscale = hg_top - hg_base
let lg_fullscale = lg_top - lg_base
let hg_peak_ns = hg_peak_at * 1e9 - 300
echo "hg_pedestal_v = $&hg_base"
echo "lg_pedestal_v = $&lg_base"
echo "hg_peak_time_ns = $&hg_peak_ns"
echo "fullscale_v = $&hg_fullscale"
echo "fullscale_v = $&lg_fullscale"

* both full-scale pulses every 5 ns for the datasheet, as plain lines
let step = 0
while step < 34
  let at_hg = 280n + step * 5n
  let at_lg = 980n + step * 5n
  meas tran wave_hg find hg at=$&at_hg
  meas tran wave_lg find lg at=$&at_lg
  let offset_ns = step * 5 - 20
  echo "wave $&offset_ns $&wave_hg $&wave_lg"
  let step = step + 1
end
.endc
