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
.save v(in) v(outhg_p) v(outhg_n) v(outlg_p) v(outlg_n)
+ v(xdut.vcm) v(xdut.ibhg) v(xdut.iblg) v(xdut.xcore.vg) v(xdut.xcore.vbn) v(xdut.xcore.vcn)
+ v(xdut.xcore.vcp) v(xdut.xcore.dump) v(xdut.xcore.xbias.core_sense) v(xdut.xcore.xbias.startup_sense)
+ v(ref_in) v(ref_hg_p) v(ref_hg_n) v(ref_lg_p) v(ref_lg_n)
+ v(xref.vcm) v(xref.ibhg) v(xref.iblg) v(xref.xcore.vg) v(xref.xcore.vbn) v(xref.xcore.vcn)
+ v(xref.xcore.vcp) v(xref.xcore.dump) v(xref.xcore.xbias.core_sense)

.control
tran 2n 5u 0 2n uic

* settled values, from the reference channel at the end of the run
* Core and start-up currents are read across 9 kOhm and 5 kOhm of rsil.
let ref_hg_cm = (v(ref_hg_p) + v(ref_hg_n)) / 2
let ref_lg_cm = (v(ref_lg_p) + v(ref_lg_n)) / 2
let ref_hg_pedestal = v(ref_hg_p) - v(ref_hg_n)
let ref_lg_pedestal = v(ref_lg_p) - v(ref_lg_n)
meas tran core_op find v(xref.xcore.xbias.core_sense) at=5u
meas tran vcm_op find v(xref.vcm) at=5u
meas tran vg_op find v(xref.xcore.vg) at=5u
meas tran in_op find v(ref_in) at=5u
meas tran vbn_op find v(xref.xcore.vbn) at=5u
meas tran vcn_op find v(xref.xcore.vcn) at=5u
meas tran vcp_op find v(xref.xcore.vcp) at=5u
meas tran dump_op find v(xref.xcore.dump) at=5u
meas tran ibhg_op find v(xref.ibhg) at=5u
meas tran iblg_op find v(xref.iblg) at=5u
meas tran hg_cm_op find ref_hg_cm at=5u
meas tran lg_cm_op find ref_lg_cm at=5u
meas tran hg_pedestal_op find ref_hg_pedestal at=5u
meas tran lg_pedestal_op find ref_lg_pedestal at=5u

* distance of each line of the channel under test from its settled value, in its band
* Every bias line and output has a band of 2 mV, and the core current one of 1%. A settled line
* moves by well under 0.5 mV over the last microsecond, so none wanders out of its band.
let band_mv = 2
let band_core = 0.01
let off_core = abs(v(xdut.xcore.xbias.core_sense) / core_op - 1) / band_core
let off_vcm = abs(v(xdut.vcm) - vcm_op) * 1000 / band_mv
let off_vg = abs(v(xdut.xcore.vg) - vg_op) * 1000 / band_mv
let off_vbn = abs(v(xdut.xcore.vbn) - vbn_op) * 1000 / band_mv
let off_vcn = abs(v(xdut.xcore.vcn) - vcn_op) * 1000 / band_mv
let off_vcp = abs(v(xdut.xcore.vcp) - vcp_op) * 1000 / band_mv
let off_dump = abs(v(xdut.xcore.dump) - dump_op) * 1000 / band_mv
let off_ibhg = abs(v(xdut.ibhg) - ibhg_op) * 1000 / band_mv
let off_iblg = abs(v(xdut.iblg) - iblg_op) * 1000 / band_mv
let off_hg_cm = abs((v(outhg_p) + v(outhg_n)) / 2 - hg_cm_op) * 1000 / band_mv
let off_lg_cm = abs((v(outlg_p) + v(outlg_n)) / 2 - lg_cm_op) * 1000 / band_mv
let off_hg_pedestal = abs(v(outhg_p) - v(outhg_n) - hg_pedestal_op) * 1000 / band_mv
let off_lg_pedestal = abs(v(outlg_p) - v(outlg_n) - lg_pedestal_op) * 1000 / band_mv

* last time each line leaves its band, and the worst of them
set lines = ( core vcm vg vbn vcn vcp dump ibhg iblg hg_cm lg_cm hg_pedestal lg_pedestal )
let settled_s = 0
let end_off = 0
set last_line = none
foreach line $lines
  meas tran last_$line when off_$line=1 cross=last
  meas tran end_$line find off_$line at=5u
  if end_$line > end_off
    let end_off = end_$line
  end
  if last_$line > settled_s
    let settled_s = last_$line
    set last_line = $line
  end
end
echo "settled last: $last_line"

* the start-up branch must be off at 2 us, and the reference must carry core current
meas tran startup_sense_at_2us find v(xdut.xcore.xbias.startup_sense) at=2u
meas tran core_sense_at_2us find v(xdut.xcore.xbias.core_sense) at=2u
let startup_at_2us = (startup_sense_at_2us / 5k) / (core_sense_at_2us / 9k)
let core_op_ua = core_op / 9k * 1e6
let start_time_us = settled_s * 1e6
echo "core_op_ua = $&core_op_ua"
echo "startup_share_at_2us = $&startup_at_2us"
echo "worst_end_off_band = $&end_off"
if core_op_ua > 5 & startup_at_2us < 0.01 & end_off < 1
  echo "start_us = $&start_time_us"
else
  echo "start_us = failed"
end
.endc
