* mirror gain: HG and LG over diode current gains of the mirror alone, at rest and at the 50 pC peak

.param rest_level = {0.54*vdd}
.param standing = 100u
.param peak = 2.6m
.csparam standing = {standing}
.csparam peak = {peak}
.csparam step = 100u
.options reltol=1e-6

vsupply vdd 0 {vdd}
xdut vdd drain hg lg feed vcp hgn lgn mirror

* VCP from the bias block's schematic, whose other lines are left open
.include ../circuits/bias.sp
xbias vdd 0 ibhg iblg vcm vg vbn vcn vcp dump bias

* FEED into one finger cascode, as the trim's split units take it
xfeed_cascode feed_out vcp feed vdd sg13_lv_pmos w=20u l=0.5u ng=5
vfeed feed_out 0 {rest_level}

* conveyor drain current, outputs held at the shaper inputs' rest level
idrain drain 0 {standing}
vhg hg 0 {rest_level}
vlg lg 0 {rest_level}
vhgn hgn 0 {rest_level}
vlgn lgn 0 {rest_level}

.control
dc idrain $&standing $&peak $&step
let hg_current = i(vhg)
let lg_current = i(vlg)
let last = length(hg_current) - 1
let low = 2
let high = last - 2
let hg_rest = (hg_current[low] - hg_current[0]) / (2 * $&step)
let lg_rest = (lg_current[low] - lg_current[0]) / (2 * $&step)
let hg_peak = (hg_current[last] - hg_current[high]) / (2 * $&step)
let lg_peak = (lg_current[last] - lg_current[high]) / (2 * $&step)
let hg_change = (hg_peak / hg_rest - 1) * 100
let lg_change = (lg_peak / lg_rest - 1) * 100
let drift = ((hg_peak / lg_peak) / (hg_rest / lg_rest) - 1) * 100
echo "hg_gain_rest = $&hg_rest"
echo "lg_gain_rest = $&lg_rest"
echo "hg_gain_peak = $&hg_peak"
echo "lg_gain_peak = $&lg_peak"
echo "hg_gain_change_pct = $&hg_change"
echo "lg_gain_change_pct = $&lg_change"
echo "ratio_drift_pct = $&drift"
.endc

.end
