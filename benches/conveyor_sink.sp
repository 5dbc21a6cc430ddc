* conveyor sink: standing current and input resistance of the conveyor at rest

vsupply vdd 0 {vdd}
xdut in drain vg vbn 0 conveyor

* VBN from two sink fingers at 12.5 uA, as in the bias
iref_bn vdd vbn 12.5u
xref_bn vbn vbn bn_source 0 sg13_lv_nmos w=12.5u l=1u ng=2
xref_bn_degen bn_source 0 0 rsil w=0.5u l=583u

* VG from the 1/20 conveyor replica, as in the bias
iref_vg vdd vg 10u
xref_vg vg vg vg_source 0 sg13_lv_nmos w=5.5u l=0.13u
xref_vg_degen vg_source 0 0 rsil w=0.5u l=2658u

* drain held where the mirror diode puts it
vdrain drain 0 {vdd - 0.6}

* idle PMT anode, probed with 1 A of AC
cpmt in 0 10p
rpmt in 0 1meg
iprobe 0 in dc 0 ac 1

.control
op
let sink = abs(i(vdrain)) * 1e6
let error = (sink / 100 - 1) * 100
let rest = v(in)
echo "sink_ua = $&sink"
echo "sink_error_pct = $&error"
echo "in_rest_v = $&rest"
ac dec 1 1k 10k
let resistance = real(v(in)[0])
echo "input_ohm = $&resistance"
.endc

.end
