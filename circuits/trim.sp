* trim: 6-bit binary trim of the LG mirror copy, five fingers split by switched cascodes
.subckt trim VDD FEED LG DUMP VCP B0 B1 B2 B3 B4 B5 VSS

* cascode split
* Five whole mirror fingers feed FEED (they sit in the mirror's array, so they track the diode over
* current, temperature and corner). Every unit is one finger cascode (4u/0.5u) divided by 64, so FEED sits where the
* fingers' own cascode sources sit and settles as fast. Bit k owns 2^k units towards LG and 2^k
* towards DUMP, and exactly one side conducts. The spare unit always dumps, which keeps 64 units
* on at every code and makes the LG share code/64.
* Hold DUMP near the LG rest level (0.5 V). The split follows the drain voltage through the
* cascodes' DIBL, and DUMP at VSS pulls every weight about 3% low.
xspare DUMP VCP FEED VDD sg13_lv_pmos w=0.31u l=0.5u $ a finger cascode over 64 is 0.3125u, off the 5 nm grid, so every unit is 0.31u
xlg0 LG gate_lg0 FEED VDD sg13_lv_pmos w=0.31u l=0.5u m=1
xdump0 DUMP gate_dump0 FEED VDD sg13_lv_pmos w=0.31u l=0.5u m=1
xlg1 LG gate_lg1 FEED VDD sg13_lv_pmos w=0.31u l=0.5u m=2
xdump1 DUMP gate_dump1 FEED VDD sg13_lv_pmos w=0.31u l=0.5u m=2
xlg2 LG gate_lg2 FEED VDD sg13_lv_pmos w=0.31u l=0.5u m=4
xdump2 DUMP gate_dump2 FEED VDD sg13_lv_pmos w=0.31u l=0.5u m=4
xlg3 LG gate_lg3 FEED VDD sg13_lv_pmos w=0.31u l=0.5u m=8
xdump3 DUMP gate_dump3 FEED VDD sg13_lv_pmos w=0.31u l=0.5u m=8
xlg4 LG gate_lg4 FEED VDD sg13_lv_pmos w=0.31u l=0.5u m=16
xdump4 DUMP gate_dump4 FEED VDD sg13_lv_pmos w=0.31u l=0.5u m=16
xlg5 LG gate_lg5 FEED VDD sg13_lv_pmos w=0.31u l=0.5u m=32
xdump5 DUMP gate_dump5 FEED VDD sg13_lv_pmos w=0.31u l=0.5u m=32

* bit buffers
xinv0n bit_n0 B0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xinv0p bit_n0 B0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xbuf0n bit0 bit_n0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xbuf0p bit0 bit_n0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xinv1n bit_n1 B1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xinv1p bit_n1 B1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xbuf1n bit1 bit_n1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xbuf1p bit1 bit_n1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xinv2n bit_n2 B2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xinv2p bit_n2 B2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xbuf2n bit2 bit_n2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xbuf2p bit2 bit_n2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xinv3n bit_n3 B3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xinv3p bit_n3 B3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xbuf3n bit3 bit_n3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xbuf3p bit3 bit_n3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xinv4n bit_n4 B4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xinv4p bit_n4 B4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xbuf4n bit4 bit_n4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xbuf4p bit4 bit_n4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xinv5n bit_n5 B5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xinv5p bit_n5 B5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xbuf5n bit5 bit_n5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
xbuf5p bit5 bit_n5 VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* cascode gate switches
* One minimum gate to VCP per cascode unit, so every bit sees the same RC when the pulse
* kicks its cascode gates through Cgs and no bit's share moves at the peak. Off gates only
* need a pull to VDD, which a single PMOS passes in full.
xon_lg0n gate_lg0 bit0 VCP VSS sg13_lv_nmos w=0.15u l=0.13u m=1
xon_lg0p gate_lg0 bit_n0 VCP VDD sg13_lv_pmos w=0.15u l=0.13u m=1
xoff_lg0 gate_lg0 bit0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xon_dump0n gate_dump0 bit_n0 VCP VSS sg13_lv_nmos w=0.15u l=0.13u m=1
xon_dump0p gate_dump0 bit0 VCP VDD sg13_lv_pmos w=0.15u l=0.13u m=1
xoff_dump0 gate_dump0 bit_n0 VDD VDD sg13_lv_pmos w=0.15u l=0.13u

xon_lg1n gate_lg1 bit1 VCP VSS sg13_lv_nmos w=0.15u l=0.13u m=2
xon_lg1p gate_lg1 bit_n1 VCP VDD sg13_lv_pmos w=0.15u l=0.13u m=2
xoff_lg1 gate_lg1 bit1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xon_dump1n gate_dump1 bit_n1 VCP VSS sg13_lv_nmos w=0.15u l=0.13u m=2
xon_dump1p gate_dump1 bit1 VCP VDD sg13_lv_pmos w=0.15u l=0.13u m=2
xoff_dump1 gate_dump1 bit_n1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u

xon_lg2n gate_lg2 bit2 VCP VSS sg13_lv_nmos w=0.15u l=0.13u m=4
xon_lg2p gate_lg2 bit_n2 VCP VDD sg13_lv_pmos w=0.15u l=0.13u m=4
xoff_lg2 gate_lg2 bit2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xon_dump2n gate_dump2 bit_n2 VCP VSS sg13_lv_nmos w=0.15u l=0.13u m=4
xon_dump2p gate_dump2 bit2 VCP VDD sg13_lv_pmos w=0.15u l=0.13u m=4
xoff_dump2 gate_dump2 bit_n2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u

xon_lg3n gate_lg3 bit3 VCP VSS sg13_lv_nmos w=0.15u l=0.13u m=8
xon_lg3p gate_lg3 bit_n3 VCP VDD sg13_lv_pmos w=0.15u l=0.13u m=8
xoff_lg3 gate_lg3 bit3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xon_dump3n gate_dump3 bit_n3 VCP VSS sg13_lv_nmos w=0.15u l=0.13u m=8
xon_dump3p gate_dump3 bit3 VCP VDD sg13_lv_pmos w=0.15u l=0.13u m=8
xoff_dump3 gate_dump3 bit_n3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u

xon_lg4n gate_lg4 bit4 VCP VSS sg13_lv_nmos w=0.15u l=0.13u m=16
xon_lg4p gate_lg4 bit_n4 VCP VDD sg13_lv_pmos w=0.15u l=0.13u m=16
xoff_lg4 gate_lg4 bit4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xon_dump4n gate_dump4 bit_n4 VCP VSS sg13_lv_nmos w=0.15u l=0.13u m=16
xon_dump4p gate_dump4 bit4 VCP VDD sg13_lv_pmos w=0.15u l=0.13u m=16
xoff_dump4 gate_dump4 bit_n4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u

xon_lg5n gate_lg5 bit5 VCP VSS sg13_lv_nmos w=0.15u l=0.13u m=32
xon_lg5p gate_lg5 bit_n5 VCP VDD sg13_lv_pmos w=0.15u l=0.13u m=32
xoff_lg5 gate_lg5 bit5 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xon_dump5n gate_dump5 bit_n5 VCP VSS sg13_lv_nmos w=0.15u l=0.13u m=32
xon_dump5p gate_dump5 bit5 VCP VDD sg13_lv_pmos w=0.15u l=0.13u m=32
xoff_dump5 gate_dump5 bit_n5 VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* cascode gate bleeders
* While a supply is stepped up from zero every switch above is off, so these long NMOS give
* each cascode gate a path to VCP that conducts at zero bias. Without them the gates float at
* slow cold and the channel has no DC operating point. They carry no current with the gate at
* VCP and only leakage with it at VDD, and come one per unit so that every bit keeps the same RC.
xbleed_lg0 gate_lg0 VSS VCP VSS sg13_lv_nmos w=0.15u l=10u m=1 $ long for a low threshold, 5 pS at zero bias at slow cold
xbleed_dump0 gate_dump0 VSS VCP VSS sg13_lv_nmos w=0.15u l=10u m=1
xbleed_lg1 gate_lg1 VSS VCP VSS sg13_lv_nmos w=0.15u l=10u m=2
xbleed_dump1 gate_dump1 VSS VCP VSS sg13_lv_nmos w=0.15u l=10u m=2
xbleed_lg2 gate_lg2 VSS VCP VSS sg13_lv_nmos w=0.15u l=10u m=4
xbleed_dump2 gate_dump2 VSS VCP VSS sg13_lv_nmos w=0.15u l=10u m=4
xbleed_lg3 gate_lg3 VSS VCP VSS sg13_lv_nmos w=0.15u l=10u m=8
xbleed_dump3 gate_dump3 VSS VCP VSS sg13_lv_nmos w=0.15u l=10u m=8
xbleed_lg4 gate_lg4 VSS VCP VSS sg13_lv_nmos w=0.15u l=10u m=16
xbleed_dump4 gate_dump4 VSS VCP VSS sg13_lv_nmos w=0.15u l=10u m=16
xbleed_lg5 gate_lg5 VSS VCP VSS sg13_lv_nmos w=0.15u l=10u m=32
xbleed_dump5 gate_dump5 VSS VCP VSS sg13_lv_nmos w=0.15u l=10u m=32

.ends trim
