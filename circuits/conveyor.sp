* conveyor: common-gate NMOS current conveyor with its degenerated bias sink
.subckt conveyor IN DRAIN VG VBN VSS

* common gate
* W/L 850 for about 200 Ohm at rest; IN falls about 0.17 V at the 2.75 mA peak
xcg DRAIN VG IN VSS sg13_lv_nmos w=110u l=0.13u ng=20

* bias sink, 200 uA
* Twenty 10u/1u sink units in one device, so the replica and bias copies are units of the same array.
xsink IN VBN SINK VSS sg13_lv_nmos w=200u l=1u ng=20
* 0.1 V of degeneration cuts the sink's noise current by a third
xdegen SINK VSS VSS rsil w=2u l=142.86u

.ends conveyor
