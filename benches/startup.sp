* startup: supply ramp from 0 to VDD in 1 us, against a reference channel started at its operating point
.include ../circuits/channel.sp
.include fixture.sp

* Channel under test: the run starts from zero everywhere (uic) and the supply ramps in 1 us.
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 0.1
xdut in outhg_p outhg_n outlg_p outlg_n b0 b1 b2 b3 b4 b5 vdd 0 channel
xadc_hg outhg_p outhg_n adc_load
xadc_lg outlg_p outlg_n adc_load
rbit5 vdd b5 1k
rbit0 b0 0 1k
rbit1 b1 0 1k
rbit2 b2 0 1k
rbit3 b3 0 1k
rbit4 b4 0 1k
cpmt anode 0 10p
rpmt anode 0 1meg
rseries anode in 10

* Reference channel: full supply from the start and its bias core set near the operating point,
* because the DC solver does not converge on the whole channel at every corner.
vref ref_supply 0 {vdd}
rref ref_supply ref_vdd 0.1
xref ref_in ref_hg_p ref_hg_n ref_lg_p ref_lg_n ref_b0 ref_b1 ref_b2 ref_b3 ref_b4 ref_b5 ref_vdd 0 channel
xref_adc_hg ref_hg_p ref_hg_n adc_load
xref_adc_lg ref_lg_p ref_lg_n adc_load
rref_bit5 ref_vdd ref_b5 1k
rref_bit0 ref_b0 0 1k
rref_bit1 ref_b1 0 1k
rref_bit2 ref_b2 0 1k
rref_bit3 ref_b3 0 1k
rref_bit4 ref_b4 0 1k
cref_pmt ref_anode 0 10p
rref_pmt ref_anode 0 1meg
rref_series ref_anode ref_in 10
.ic v(ref_vdd)={vdd} v(xref.xcore.xbias.pgate)={vdd-0.6} v(xref.xcore.xbias.ngate)=0.34

.option method=gear reltol=1e-4
.save v(in) v(outhg_p) v(outhg_n) v(outlg_p) v(outlg_n) v(xdut.vcm)
+ v(xdut.xcore.xbias.core_sense) v(xdut.xcore.xbias.startup_sense)
+ v(ref_in) v(ref_hg_p) v(ref_hg_n) v(ref_lg_p) v(ref_lg_n) v(xref.vcm) v(xref.xcore.xbias.core_sense)

.control
tran 2n 5u 0 2n uic

* operating point: the reference at the end of the run; core and start-up currents across 9 kOhm and 5 kOhm of rsil
meas tran core_op find v(xref.xcore.xbias.core_sense) at=5u
meas tran in_op find v(ref_in) at=5u
meas tran vcm_op find v(xref.vcm) at=5u
let ref_hg_cm = (v(ref_hg_p) + v(ref_hg_n)) / 2
let ref_lg_cm = (v(ref_lg_p) + v(ref_lg_n)) / 2
let ref_hg_pedestal = v(ref_hg_p) - v(ref_hg_n)
let ref_lg_pedestal = v(ref_lg_p) - v(ref_lg_n)
meas tran hg_cm_op find ref_hg_cm at=5u
meas tran lg_cm_op find ref_lg_cm at=5u
meas tran hg_pedestal_op find ref_hg_pedestal at=5u
meas tran lg_pedestal_op find ref_lg_pedestal at=5u

* the channel under test, settled and at 2 us
let core_error = abs(v(xdut.xcore.xbias.core_sense) / core_op - 1)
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
let off_mv[0] = 1000 * abs(in_at_2us - in_op)
let off_mv[1] = 1000 * abs(vcm_at_2us - vcm_op)
let off_mv[2] = 1000 * abs(hg_cm_at_2us - hg_cm_op)
let off_mv[3] = 1000 * abs(lg_cm_at_2us - lg_cm_op)
let off_mv[4] = 1000 * abs(hg_pedestal_at_2us - hg_pedestal_op)
let off_mv[5] = 1000 * abs(lg_pedestal_at_2us - lg_pedestal_op)
let worst_off_mv = vecmax(off_mv)
let startup_at_2us = (startup_sense_at_2us / 5k) / (core_sense_at_2us / 9k)
let core_op_ua = core_op / 9k * 1e6
let start_time_us = settled * 1e6
echo "core_op_ua = $&core_op_ua"
echo "startup_share_at_2us = $&startup_at_2us"
echo "worst_node_off_mv = $&worst_off_mv"
if core_op_ua > 5 & startup_at_2us < 0.01 & worst_off_mv < 10
  echo "start_us = $&start_time_us"
else
  echo "start_us = failed"
end
.endc
