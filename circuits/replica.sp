* replica: cascoded bias sinks that take the mirrored standing current off each shaper input
.subckt replica HG LG VBN VCN VSS

* HG, 100 uA
* ten sink units of the conveyor's array, degeneration scaled the same way
xhg HGC VBN HGS VSS sg13_lv_nmos w=100u l=1u ng=10
xhg_degen HGS VSS VSS rsil w=2u l=285.71u
* cascode on the shaper input
xhg_cas HG VCN HGC VSS sg13_lv_nmos w=100u l=0.5u ng=10

* LG, 12.5 uA
xlg LGC VBN LGS VSS sg13_lv_nmos w=12.5u l=1u ng=1
xlg_degen LGS VSS VSS rsil w=1u l=1142.86u
xlg_cas LG VCN LGC VSS sg13_lv_nmos w=12.5u l=0.5u ng=1

* LG input dummy
* An off cascode makes up the drain of the 87.5 um that the HG cascode has more, so the NMOS
* share of the two input capacitances tracks over temperature.
xlg_dummy LG VSS VSS VSS sg13_lv_nmos w=87.5u l=0.5u ng=9

.ends replica
