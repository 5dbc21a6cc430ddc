* conveyor: common-gate NMOS current conveyor with its degenerated bias sink
.subckt conveyor IN DRAIN VG VBN VSS

* common gate
* W/L 850, sized for IN at the 2.6 mA peak rather than for the 100 uA rest
xcg DRAIN VG IN VSS sg13_lv_nmos w=110u l=0.13u ng=20

* bias sink, 100 uA
* Sixteen 6.25u/1u fingers at 6.25 uA each. The replica's sinks (8 and 1) and the VBN reference (2)
* use the same finger, so the LG sink is one whole finger.
* The standing current sets the mirror's shot noise, which is most of the HG noise.
xsink IN VBN SINK VSS sg13_lv_nmos w=100u l=1u ng=16
* 0.1 V of degeneration cuts the sink's noise current by a third
xdegen SINK VSS VSS rsil w=1u l=142.86u $ 1 kOhm

.ends conveyor
