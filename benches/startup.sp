* startup: supply ramp from 0 to VDD in 1 us, core current against the operating point
.include ../circuits/channel.sp
.include fixture.sp

* DC value for the operating point, ramp for the transient
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply supply vdd 0.1
xdut in outhg_p outhg_n outlg_p outlg_n b0 b1 b2 b3 b4 b5 vdd 0 channel
xadc_hg outhg_p outhg_n adc_load
xadc_lg outlg_p outlg_n adc_load

* mid code, pins pulled to the ramping supply through 1 kOhm
rbit5 vdd b5 1k
rbit0 b0 0 1k
rbit1 b1 0 1k
rbit2 b2 0 1k
rbit3 b3 0 1k
rbit4 b4 0 1k

* idle PMT anode
cpmt anode 0 10p
rpmt anode 0 1meg
rseries anode in 10

.option method=gear reltol=1e-4
.save v(in) v(outhg_p) v(outhg_n) v(outlg_p) v(outlg_n) v(xdut.vcm)
+ v(xdut.xcore.xbias.core_sense) v(xdut.xcore.xbias.startup_sense)

.control
* operating point at full supply; core and start-up currents read across 9 kOhm and 5 kOhm of rsil
op
let core = v(xdut.xcore.xbias.core_sense)
let hg_cm = (v(outhg_p) + v(outhg_n)) / 2
let lg_cm = (v(outlg_p) + v(outlg_n)) / 2
let hg_pedestal = v(outhg_p) - v(outhg_n)
let lg_pedestal = v(outlg_p) - v(outlg_n)
let in_node = v(in)
let vcm_node = v(xdut.vcm)
set core_op = "$&core"
set in_op = "$&in_node"
set vcm_op = "$&vcm_node"
set hg_cm_op = "$&hg_cm"
set lg_cm_op = "$&lg_cm"
set hg_pedestal_op = "$&hg_pedestal"
set lg_pedestal_op = "$&lg_pedestal"

tran 2n 4u 0 2n
let core_error = abs(v(xdut.xcore.xbias.core_sense) / $core_op - 1)
let hg_cm = (v(outhg_p) + v(outhg_n)) / 2
let lg_cm = (v(outlg_p) + v(outlg_n)) / 2
let hg_pedestal = v(outhg_p) - v(outhg_n)
let lg_pedestal = v(outlg_p) - v(outlg_n)
meas tran settled when core_error=0.02 cross=last
meas tran startup_sense_at_2us find v(xdut.xcore.xbias.startup_sense) at=2u
meas tran core_sense_at_2us find v(xdut.xcore.xbias.core_sense) at=2u
meas tran in_at_2us find v(in) at=2u
meas tran vcm_at_2us find v(xdut.vcm) at=2u
meas tran hg_cm_at_2us find hg_cm at=2u
meas tran lg_cm_at_2us find lg_cm at=2u
meas tran hg_pedestal_at_2us find hg_pedestal at=2u
meas tran lg_pedestal_at_2us find lg_pedestal at=2u

* each node within 10 mV of the operating point at 2 us, start-up branch under 1% of the core
let off_mv = vector(6)
let off_mv[0] = 1000 * abs(in_at_2us - $in_op)
let off_mv[1] = 1000 * abs(vcm_at_2us - $vcm_op)
let off_mv[2] = 1000 * abs(hg_cm_at_2us - $hg_cm_op)
let off_mv[3] = 1000 * abs(lg_cm_at_2us - $lg_cm_op)
let off_mv[4] = 1000 * abs(hg_pedestal_at_2us - $hg_pedestal_op)
let off_mv[5] = 1000 * abs(lg_pedestal_at_2us - $lg_pedestal_op)
let worst_off_mv = vecmax(off_mv)
let startup_at_2us = (startup_sense_at_2us / 5k) / (core_sense_at_2us / 9k)
let start_time_us = settled * 1e6
echo "startup_share_at_2us = $&startup_at_2us"
echo "worst_node_off_mv = $&worst_off_mv"
if startup_at_2us < 0.01 & worst_off_mv < 10
  echo "start_us = $&start_time_us"
else
  echo "start_us = failed"
end
.endc
