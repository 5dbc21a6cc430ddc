* mirror_sweep: LG over diode current gain of the mirror from 0.2 to 2.75 mA
.include ../circuits/channel.sp

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
xmirror vdd drain hg lg feed vcp mirror
vfeed feed 0 0.5
xbias vdd 0 ibhg iblg vcm vg vbn vcn vcp dump bias
rbias_hg ibhg 0 50k
rbias_lg iblg 0 50k

* conveyor current pulled from the diode
idrain drain 0 0.2m

* outputs held at the shaper inputs' resting level, then at the LG full-scale level
vhg hg 0 0.5
vlg lg 0 0.5

.control
foreach level 0.5 0.67
  alter vlg dc=$level
  dc idrain 0.2m 2.75m 0.01m
  let gain = deriv(-i(vlg))
  let inner = gain[2,252]
  let change = abs(inner / inner[0] - 1) * 100
  meas dc worst max change
  echo "compression_pct = $&worst"
  destroy all
end
.endc
