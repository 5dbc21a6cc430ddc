* noise: HG equivalent noise charge, estimated from .noise, gain from a 1 pC transient
.include ../circuits/channel.sp
.include fixture.sp

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
xdut in outhg_p outhg_n outlg_p outlg_n b0 b1 b2 b3 b4 b5 vdd 0 channel
xpins b0 b1 b2 b3 b4 b5 code_pins code=32 level={vdd}
xadc_hg outhg_p outhg_n adc_load
xadc_lg outlg_p outlg_n adc_load

* PMT anode, one 1 pC pulse for the gain
ipmt anode 0 dc 0 ac 1 pwl(0 0 300n 0 304n {1p/20n} 340n 0)
cpmt anode 0 10p
rpmt anode 0 1meg
rseries anode in 10

.option method=gear reltol=1e-5

.control
noise v(outhg_p,outhg_n) ipmt dec 20 1k 10g 1
print all
set output_noise = "$&onoise_total"
setplot noise1
print onoise_spectrum
setplot noise2
echo "noise_band_low_hz = 1e3"
echo "noise_band_high_hz = 1e10"

tran 0.1n 450n 0 0.1n
let hg = v(outhg_p) - v(outhg_n)
meas tran hg_base avg hg from=250n to=300n
meas tran hg_top max hg from=300n to=400n
let hg_volts_per_pc = hg_top - hg_base
let hg_enc_fc = $output_noise / hg_volts_per_pc * 1000
echo "hg_volts_per_pc = $&hg_volts_per_pc"
echo "hg_output_noise_v = $output_noise"
echo "hg_enc_fc = $&hg_enc_fc"
.endc
