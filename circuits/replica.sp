* replica: cascoded bias sinks that take the mirrored standing current off each shaper input
.subckt replica HG LG HGN LGN VBN VCN VSS

* HG, 50 uA
* Eight 6.25u/1u fingers, the finger of the conveyor's sink and of the LG sink, because in this kit a
* narrow finger carries less current per um than a wide one. Degeneration scaled the same way.
xhg HGC VBN HGS VSS sg13_lv_nmos w=50u l=1u ng=8
xhg_degen HGS VSS VSS rsil w=1u l=285.71u $ 2 kOhm
* cascode on the shaper input
* A 2 um cascode is what keeps the input conductance under 0.5 uS. It fits because the shaper
* holds its inputs near 0.62 V, which leaves the sink more headroom than the old 0.5 V rest.
xhg_cas HG VCN HGC VSS sg13_lv_nmos w=100u l=2u ng=10

* LG, 6.25 uA
xlg LGC VBN LGS VSS sg13_lv_nmos w=6.25u l=1u ng=1 $ one finger of the common unit
xlg_degen LGS VSS VSS rsil w=0.5u l=1142.86u $ 16 kOhm
xlg_cas LG VCN LGC VSS sg13_lv_nmos w=12.5u l=2u ng=1

* LG input dummy
* An off cascode makes up the drain of the 87.5 um that the HG cascode has more, so the NMOS
* share of the two input capacitances tracks over temperature.
xlg_dummy LG VSS VSS VSS sg13_lv_nmos w=87.5u l=2u ng=9

* twin dummies, the drain of a 100 um cascode on each of HGN and LGN
xhgn_dummy HGN VSS VSS VSS sg13_lv_nmos w=100u l=2u ng=10
xlgn_dummy LGN VSS VSS VSS sg13_lv_nmos w=100u l=2u ng=10

.ends replica
