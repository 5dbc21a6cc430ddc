* trim_step: LG peak step from code 31 to 32 at the peak of a 4 pC pulse
.include ../circuits/channel.sp
.include fixture.sp

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
xdut in outhg_p outhg_n outlg_p outlg_n b0 b1 b2 b3 b4 b5 vdd 0 channel
xadc_hg outhg_p outhg_n adc_load
xadc_lg outlg_p outlg_n adc_load

* code 31 for the first 700 ns, then 32; 1 ns edges through 1 kOhm
vlow drive_low 0 pwl(0 {vdd} 700n {vdd} 701n 0)
vhigh drive_high 0 pwl(0 0 700n 0 701n {vdd})
rbit0 drive_low b0 1k
rbit1 drive_low b1 1k
rbit2 drive_low b2 1k
rbit3 drive_low b3 1k
rbit4 drive_low b4 1k
rbit5 drive_high b5 1k

* PMT anode: 4 pC at each code
ipmt anode 0 pwl(0 0 300n 0 304n {4p/20n} 340n 0 1000n 0 1004n {4p/20n} 1040n 0)
cpmt anode 0 10p
rpmt anode 0 1meg
rseries anode in 10

* one LSB is about 40 uV on a 25 mV peak, so tolerances are tight and the step fixed
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14
.save v(outlg_p) v(outlg_n)

.control
tran 0.1n 1100n 0 0.1n
let lg = v(outlg_p) - v(outlg_n)
meas tran low_base avg lg from=250n to=300n
meas tran low_top max lg from=300n to=400n
meas tran high_base avg lg from=950n to=1000n
meas tran high_top max lg from=1000n to=1100n
let step = ((high_top - high_base) / (low_top - low_base) - 1) * 100
echo "step_pct = $&step"
.endc
