* linearity: LG peak from 1 to 50 pC with HG saturated, and headroom at 50 pC
.include ../circuits/channel.sp
.include fixture.sp

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
xdut in outhg_p outhg_n outlg_p outlg_n b0 b1 b2 b3 b4 b5 vdd 0 channel
xpins b0 b1 b2 b3 b4 b5 code_pins code=32 level={vdd}
xadc_hg outhg_p outhg_n adc_load
xadc_lg outlg_p outlg_n adc_load

* PMT anode: eight pulses, 1, 2, 4, 8, 15, 25, 35, 50 pC, 800 ns apart
ipmt anode 0 pwl(0 0 300n 0 304n {1p/20n} 340n 0 1100n 0 1104n {2p/20n} 1140n 0 1900n 0 1904n {4p/20n} 1940n 0 2700n 0 2704n {8p/20n} 2740n 0 3500n 0 3504n {15p/20n} 3540n 0 4300n 0 4304n {25p/20n} 4340n 0 5100n 0 5104n {35p/20n} 5140n 0 5900n 0 5904n {50p/20n} 5940n 0)
cpmt anode 0 10p
rpmt anode 0 1meg
rseries anode in 10

.option method=gear reltol=1e-4
.save v(outhg_p) v(outhg_n) v(outlg_p) v(outlg_n) v(in) v(vdd) v(xdut.xcore.drain)
+ v(xdut.xcore.xconveyor.sink) v(xdut.xcore.xmirror.lgs) v(xdut.lg) v(xdut.xcore.vcp)

.control
tran 0.2n 6700n 0 0.2n
let hg = v(outhg_p) - v(outhg_n)
let lg = v(outlg_p) - v(outlg_n)
meas tran lg0_base avg lg from=250n to=300n
meas tran lg0_top max lg from=300n to=400n
let lg0 = lg0_top - lg0_base
echo "lg0 = $&lg0"
meas tran hg0_base avg hg from=250n to=300n
meas tran hg0_top max hg from=300n to=400n
let hg0 = hg0_top - hg0_base
echo "hg0 = $&hg0"
meas tran lg1_base avg lg from=1050n to=1100n
meas tran lg1_top max lg from=1100n to=1200n
let lg1 = lg1_top - lg1_base
echo "lg1 = $&lg1"
meas tran hg1_base avg hg from=1050n to=1100n
meas tran hg1_top max hg from=1100n to=1200n
let hg1 = hg1_top - hg1_base
echo "hg1 = $&hg1"
meas tran lg2_base avg lg from=1850n to=1900n
meas tran lg2_top max lg from=1900n to=2000n
let lg2 = lg2_top - lg2_base
echo "lg2 = $&lg2"
meas tran hg2_base avg hg from=1850n to=1900n
meas tran hg2_top max hg from=1900n to=2000n
let hg2 = hg2_top - hg2_base
echo "hg2 = $&hg2"
meas tran lg3_base avg lg from=2650n to=2700n
meas tran lg3_top max lg from=2700n to=2800n
let lg3 = lg3_top - lg3_base
echo "lg3 = $&lg3"
meas tran hg3_base avg hg from=2650n to=2700n
meas tran hg3_top max hg from=2700n to=2800n
let hg3 = hg3_top - hg3_base
echo "hg3 = $&hg3"
meas tran lg4_base avg lg from=3450n to=3500n
meas tran lg4_top max lg from=3500n to=3600n
let lg4 = lg4_top - lg4_base
echo "lg4 = $&lg4"
meas tran hg4_base avg hg from=3450n to=3500n
meas tran hg4_top max hg from=3500n to=3600n
let hg4 = hg4_top - hg4_base
echo "hg4 = $&hg4"
meas tran lg5_base avg lg from=4250n to=4300n
meas tran lg5_top max lg from=4300n to=4400n
let lg5 = lg5_top - lg5_base
echo "lg5 = $&lg5"
meas tran hg5_base avg hg from=4250n to=4300n
meas tran hg5_top max hg from=4300n to=4400n
let hg5 = hg5_top - hg5_base
echo "hg5 = $&hg5"
meas tran lg6_base avg lg from=5050n to=5100n
meas tran lg6_top max lg from=5100n to=5200n
let lg6 = lg6_top - lg6_base
echo "lg6 = $&lg6"
meas tran hg6_base avg hg from=5050n to=5100n
meas tran hg6_top max hg from=5100n to=5200n
let hg6 = hg6_top - hg6_base
echo "hg6 = $&hg6"
meas tran lg7_base avg lg from=5850n to=5900n
meas tran lg7_top max lg from=5900n to=6000n
let lg7 = lg7_top - lg7_base
echo "lg7 = $&lg7"
meas tran hg7_base avg hg from=5850n to=5900n
meas tran hg7_top max hg from=5900n to=6000n
let hg7 = hg7_top - hg7_base
echo "hg7 = $&hg7"
echo "q0 = 1"
echo "q1 = 2"
echo "q2 = 4"
echo "q3 = 8"
echo "q4 = 15"
echo "q5 = 25"
echo "q6 = 35"
echo "q7 = 50"

* headroom at the 50 pC peak
let sink_vds = v(in) - v(xdut.xcore.xconveyor.sink)
let cg_vds = v(xdut.xcore.drain) - v(in)
let lg_finger_vsd = v(vdd) - v(xdut.xcore.xmirror.lgs)
let lg_cascode_vsd = v(xdut.xcore.xmirror.lgs) - v(xdut.lg)
meas tran in_min min v(in) from=5900n to=6000n
meas tran drain_min min v(xdut.xcore.drain) from=5900n to=6000n
meas tran sink_vds_min min sink_vds from=5900n to=6000n
meas tran cg_vds_min min cg_vds from=5900n to=6000n
meas tran lg_finger_vsd_min min lg_finger_vsd from=5900n to=6000n
meas tran lg_cascode_vsd_min min lg_cascode_vsd from=5900n to=6000n

* VCP during the 50 pC pulse
meas tran vcp_base avg v(xdut.xcore.vcp) from=5850n to=5900n
meas tran vcp_high max v(xdut.xcore.vcp) from=5900n to=6100n
meas tran vcp_low min v(xdut.xcore.vcp) from=5900n to=6100n
let vcp_excursion_mv = max(vcp_high - vcp_base, vcp_base - vcp_low) * 1000
echo "vcp_excursion_mv = $&vcp_excursion_mv"

* HG back within 1% of its 0.3 V full scale, counted from the end of the 50 pC pulse
let hg_error = abs(hg - hg7_base)
meas tran hg_settled_at when hg_error=3m cross=last from=5940n to=6700n
let hg_recovery_ns = hg_settled_at * 1e9 - 5940
echo "hg_recovery_ns = $&hg_recovery_ns"
.endc
