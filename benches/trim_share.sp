* trim share: LG share of the charge of a FEED current pulse, at codes 63, 32 and 0, trim alone

.param rest_level = {0.54*vdd}
.param rest = 0.658u
.param peak = 17.1u

vsupply vdd 0 {vdd}
xdut vdd feed lg dump vcp b0 b1 b2 b3 b4 b5 0 trim

* VCP from the bias block's schematic, whose other lines are left open
.include ../circuits/bias.sp
xbias vdd 0 ibhg iblg vcm vg vbn vcn vcp bias_dump bias

* FEED from five mirror fingers copying a reference group, which takes 5/760 of the conveyor's 100 uA at
* rest and a 4 ns rise and 36 ns fall to 5/760 of its 2.6 mA peak
xfeed feed mirror_gate vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xreference mirror_gate mirror_gate vdd vdd sg13_lv_pmos w=10u l=1u ng=5
ireference mirror_gate 0 pwl(0 {rest} 20n {rest} 24n {peak} 60n {rest})

* LG at the shaper input's rest level, DUMP where the bias holds it
vlg lg 0 {rest_level}
vdump dump 0 {rest_level}

* trim pins through 1 kOhm, at code 63 first and cleared by alter below
vbit0 drive0 0 {vdd}
vbit1 drive1 0 {vdd}
vbit2 drive2 0 {vdd}
vbit3 drive3 0 {vdd}
vbit4 drive4 0 {vdd}
vbit5 drive5 0 {vdd}
rbit0 drive0 b0 1k
rbit1 drive1 b1 1k
rbit2 drive2 b2 1k
rbit3 drive3 b3 1k
rbit4 drive4 b4 1k
rbit5 drive5 b5 1k

* an LSB is 0.27 uA of the 17 uA peak, so tolerances are tight and the step fixed
.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14
.save i(vlg) i(vdump)

.control
* each share is of the charge in the 50 ns after the pulse starts, about what the LG shaper's peak takes in, and is
* kept as a variable across the three transients; the share of the peak currents is printed beside it
tran 0.05n 80n 0 0.05n
let total = i(vlg) + i(vdump)
meas tran lg_base avg i(vlg) from=15n to=20n
meas tran total_base avg total from=15n to=20n
meas tran lg_charge integ i(vlg) from=20n to=70n
meas tran total_charge integ total from=20n to=70n
meas tran lg_peak max i(vlg) from=20n to=70n
meas tran total_peak max total from=20n to=70n
let share = (lg_charge - lg_base * 50n) / (total_charge - total_base * 50n)
let peak_share = (lg_peak - lg_base) / (total_peak - total_base)
set high = "$&share"
set high_peak = "$&peak_share"

alter vbit0 dc=0
alter vbit1 dc=0
alter vbit2 dc=0
alter vbit3 dc=0
alter vbit4 dc=0
tran 0.05n 80n 0 0.05n
let total = i(vlg) + i(vdump)
meas tran lg_base avg i(vlg) from=15n to=20n
meas tran total_base avg total from=15n to=20n
meas tran lg_charge integ i(vlg) from=20n to=70n
meas tran total_charge integ total from=20n to=70n
meas tran lg_peak max i(vlg) from=20n to=70n
meas tran total_peak max total from=20n to=70n
let share = (lg_charge - lg_base * 50n) / (total_charge - total_base * 50n)
let peak_share = (lg_peak - lg_base) / (total_peak - total_base)
set mid = "$&share"
set mid_peak = "$&peak_share"

alter vbit5 dc=0
tran 0.05n 80n 0 0.05n
let total = i(vlg) + i(vdump)
meas tran lg_base avg i(vlg) from=15n to=20n
meas tran total_base avg total from=15n to=20n
meas tran lg_charge integ i(vlg) from=20n to=70n
meas tran total_charge integ total from=20n to=70n
meas tran lg_peak max i(vlg) from=20n to=70n
meas tran total_peak max total from=20n to=70n
let share = (lg_charge - lg_base * 50n) / (total_charge - total_base * 50n)
let peak_share = (lg_peak - lg_base) / (total_peak - total_base)
set low = "$&share"
set low_peak = "$&peak_share"

let error63 = $high * 64 - 63
let error32 = $mid * 64 - 32
let error0 = $low * 64
let peak63 = $high_peak * 64 - 63
let peak32 = $mid_peak * 64 - 32
let peak0 = $low_peak * 64
echo "share_code63 = $high"
echo "share_code32 = $mid"
echo "share_code0 = $low"
echo "share_error_lsb = $&error63"
echo "share_error_lsb = $&error32"
echo "share_error_lsb = $&error0"
echo "peak_error_lsb = $&peak63"
echo "peak_error_lsb = $&peak32"
echo "peak_error_lsb = $&peak0"
.endc

.end
