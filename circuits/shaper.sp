* shaper: transimpedance shaper around shaper_amp, open-loop and closed-loop views
.subckt shaper_open INP INN OUTP OUTN FBP FBN CMO CMI VCM IBIAS VDD VSS
xamp INP INN OUTP OUTN VCM CMO CMI IBIAS VDD VSS shaper_amp

* differential load, sets the closed-loop bandwidth
* The amplifier's noise reaches the output up to the loop's crossing, so a larger load narrows
* the noise band while the 25 ns feedback still sets the pulse.
xcl OUTP OUTN cap_cmim w=63.2u l=63.2u $ 6 pF

* common-mode load
* The load above acts only on the differential mode, so the CM loop sees little more than the
* ADC. 1.3 pF on each output slows it for phase margin at fast cold.
xccm_p OUTP VSS cap_cmim w=29.4u l=29.4u $ 1.3 pF
xccm_n OUTN VSS cap_cmim w=29.4u l=29.4u

* feedback, 5 kOhm || 5 pF, 25 ns
xrfn FBN INP VSS rsil w=1u l=714u $ 5 kOhm
xcfn FBN INP cap_cmim w=57.7u l=57.7u $ 5 pF
xrfp FBP INN VSS rsil w=1u l=714u
xcfp FBP INN cap_cmim w=57.7u l=57.7u
.ends shaper_open

.subckt shaper INP INN OUTP OUTN VCM IBIAS VDD VSS
xopen INP INN OUTP OUTN OUTP OUTN cm cm VCM IBIAS VDD VSS shaper_open
.ends shaper
