* replica sink: HG and LG sink currents of the replica at rest, against 1/2 and 1/16 of the conveyor sink

vsupply vdd 0 {vdd}
xdut hg lg hgn lgn vbn vcn 0 replica

* VBN from two sink fingers at 12.5 uA, as in the bias
iref_bn vdd vbn 12.5u
xref_bn vbn vbn bn_source 0 sg13_lv_nmos w=12.5u l=1u ng=2
xref_bn_degen bn_source 0 0 rsil w=0.5u l=583u

* VCN from the cascode unit at 10 uA, as in the bias
iref_cn vdd vcn 10u
xref_cn vcn vcn cn_source 0 sg13_lv_nmos w=10u l=0.5u
xref_cn_degen cn_source 0 0 rsil w=0.5u l=1966u

* shaper inputs at their rest level
vhg hg 0 {0.54*vdd}
vlg lg 0 {0.54*vdd}
vhgn hgn 0 {0.54*vdd}
vlgn lgn 0 {0.54*vdd}

.control
op
let hg_sink = abs(i(vhg)) * 1e6
let lg_sink = abs(i(vlg)) * 1e6
let hg_error = (hg_sink / 50 - 1) * 100
let lg_error = (lg_sink / 6.25 - 1) * 100
let ratio = hg_sink / lg_sink
echo "hg_sink_ua = $&hg_sink"
echo "lg_sink_ua = $&lg_sink"
echo "sink_error_pct = $&hg_error"
echo "sink_error_pct = $&lg_error"
echo "sink_ratio = $&ratio"
.endc

.end
