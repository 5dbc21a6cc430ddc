* channel: split-gain PMT front end, conveyor to HG and LG differential outputs
.include shaper.sp

* Everything but the two shapers, so the stability bench can open their loops in place. HGN and LGN are
* the twins of HG and LG in the mirror and the replica, and reach the shapers' other inputs.
.subckt channel_core IN HG LG HGN LGN VCM IBHG IBLG B0 B1 B2 B3 B4 B5 VDD VSS
xconveyor IN DRAIN VG VBN VSS conveyor
xmirror VDD DRAIN HG LG FEED VCP HGN LGN mirror
xtrim VDD FEED LG DUMP VCP B0 B1 B2 B3 B4 B5 VSS trim
xreplica HG LG HGN LGN VBN VCN VSS replica
xbias VDD VSS IBHG IBLG VCM VG VBN VCN VCP DUMP bias

* estimated loads of the top-level wiring between cells, which no cell extraction holds
cwire_in IN VSS 50f
cwire_drain DRAIN VSS 100f
cwire_hg HG VSS 50f
cwire_lg LG VSS 50f
cwire_hgn HGN VSS 50f
cwire_lgn LGN VSS 50f
cwire_vcp VCP VSS 100f
* FEED leaves the mirror at its edge and runs about 60 um of Metal3 to the trim's FEED track. Its load
* slows the trim's split against the LG fingers, so it is kept as a wire of its own.
cwire_feed FEED VSS 10f
.ends channel_core

.subckt channel IN OUTHG_P OUTHG_N OUTLG_P OUTLG_N B0 B1 B2 B3 B4 B5 VDD VSS
xcore IN HG LG HGN LGN VCM IBHG IBLG B0 B1 B2 B3 B4 B5 VDD VSS channel_core
xshaper_hg HG HGN OUTHG_P OUTHG_N VCM IBHG VDD VSS shaper
xshaper_lg LG LGN OUTLG_P OUTLG_N VCM IBLG VDD VSS shaper
.ends channel
