* flatness: HG/LG peak ratio from 0.2 to 5 pC, typical
.include ../circuits/channel.sp
.include fixture.sp

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
xdut in outhg_p outhg_n outlg_p outlg_n b0 b1 b2 b3 b4 b5 vdd 0 channel
xpins b0 b1 b2 b3 b4 b5 code_pins code=32 level={vdd}
xadc_hg outhg_p outhg_n adc_load
xadc_lg outlg_p outlg_n adc_load

* PMT anode: seven pulses, 0.2, 0.35, 0.6, 1.0, 1.7, 3.0, 5.0 pC, 600 ns apart
ipmt anode 0 pwl(0 0 300n 0 304n {0.2p/20n} 340n 0 900n 0 904n {0.35p/20n} 940n 0 1500n 0 1504n {0.6p/20n} 1540n 0 2100n 0 2104n {1.0p/20n} 2140n 0 2700n 0 2704n {1.7p/20n} 2740n 0 3300n 0 3304n {3.0p/20n} 3340n 0 3900n 0 3904n {5.0p/20n} 3940n 0)
cpmt anode 0 10p
rpmt anode 0 1meg
rseries anode in 10

* The LG peak at 0.2 pC is about 1.3 mV and the row is 4 uV on it, so tolerances are tight and the step fixed.
* At this tolerance ngspice's gmin stepping fails by factors of 10 on the drawn core at code 32 and
* falls back to a transient operating point. Factors of 3 complete.
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14 gminfactor=3
.save v(outhg_p) v(outhg_n) v(outlg_p) v(outlg_n)

.control
tran 0.1n 4500n 0 0.1n
let hg = v(outhg_p) - v(outhg_n)
let lg = v(outlg_p) - v(outlg_n)
meas tran hg0_base avg hg from=250n to=300n
meas tran hg0_top max hg from=300n to=400n
let hg0 = hg0_top - hg0_base
echo "hg0 = $&hg0"
meas tran lg0_base avg lg from=250n to=300n
meas tran lg0_top max lg from=300n to=400n
let lg0 = lg0_top - lg0_base
echo "lg0 = $&lg0"
meas tran hg1_base avg hg from=850n to=900n
meas tran hg1_top max hg from=900n to=1000n
let hg1 = hg1_top - hg1_base
echo "hg1 = $&hg1"
meas tran lg1_base avg lg from=850n to=900n
meas tran lg1_top max lg from=900n to=1000n
let lg1 = lg1_top - lg1_base
echo "lg1 = $&lg1"
meas tran hg2_base avg hg from=1450n to=1500n
meas tran hg2_top max hg from=1500n to=1600n
let hg2 = hg2_top - hg2_base
echo "hg2 = $&hg2"
meas tran lg2_base avg lg from=1450n to=1500n
meas tran lg2_top max lg from=1500n to=1600n
let lg2 = lg2_top - lg2_base
echo "lg2 = $&lg2"
meas tran hg3_base avg hg from=2050n to=2100n
meas tran hg3_top max hg from=2100n to=2200n
let hg3 = hg3_top - hg3_base
echo "hg3 = $&hg3"
meas tran lg3_base avg lg from=2050n to=2100n
meas tran lg3_top max lg from=2100n to=2200n
let lg3 = lg3_top - lg3_base
echo "lg3 = $&lg3"
meas tran hg4_base avg hg from=2650n to=2700n
meas tran hg4_top max hg from=2700n to=2800n
let hg4 = hg4_top - hg4_base
echo "hg4 = $&hg4"
meas tran lg4_base avg lg from=2650n to=2700n
meas tran lg4_top max lg from=2700n to=2800n
let lg4 = lg4_top - lg4_base
echo "lg4 = $&lg4"
meas tran hg5_base avg hg from=3250n to=3300n
meas tran hg5_top max hg from=3300n to=3400n
let hg5 = hg5_top - hg5_base
echo "hg5 = $&hg5"
meas tran lg5_base avg lg from=3250n to=3300n
meas tran lg5_top max lg from=3300n to=3400n
let lg5 = lg5_top - lg5_base
echo "lg5 = $&lg5"
meas tran hg6_base avg hg from=3850n to=3900n
meas tran hg6_top max hg from=3900n to=4000n
let hg6 = hg6_top - hg6_base
echo "hg6 = $&hg6"
meas tran lg6_base avg lg from=3850n to=3900n
meas tran lg6_top max lg from=3900n to=4000n
let lg6 = lg6_top - lg6_base
echo "lg6 = $&lg6"
echo "q0 = 0.2"
echo "q1 = 0.35"
echo "q2 = 0.6"
echo "q3 = 1.0"
echo "q4 = 1.7"
echo "q5 = 3.0"
echo "q6 = 5.0"
destroy all

* the first pulse again, at ten times tighter tolerance and half the step
option reltol=1e-7 vntol=1e-10
tran 0.05n 450n 0 0.05n
let hg = v(outhg_p) - v(outhg_n)
let lg = v(outlg_p) - v(outlg_n)
meas tran hg_tight_base avg hg from=250n to=300n
meas tran hg_tight_top max hg from=300n to=400n
meas tran lg_tight_base avg lg from=250n to=300n
meas tran lg_tight_top max lg from=300n to=400n
let hg_tight = hg_tight_top - hg_tight_base
let lg_tight = lg_tight_top - lg_tight_base
echo "hg_tight = $&hg_tight"
echo "lg_tight = $&lg_tight"
.endc
