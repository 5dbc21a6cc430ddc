* power: supply current of the whole channel at rest
.include ../circuits/channel.sp
.include fixture.sp

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
xdut in outhg_p outhg_n outlg_p outlg_n b0 b1 b2 b3 b4 b5 vdd 0 channel
xpins b0 b1 b2 b3 b4 b5 code_pins code=32 level={vdd}
xadc_hg outhg_p outhg_n adc_load
xadc_lg outlg_p outlg_n adc_load

* idle PMT anode
cpmt in 0 10p
rpmt in 0 1meg

.option method=gear reltol=1e-4
.save i(vsupply)
.tran 1n 600n

* after the pins have settled, away from the operating point
.meas tran supply_a avg i(vsupply) from=400n to=600n
.meas tran total_mw param='-supply_a*vdd*1000'
