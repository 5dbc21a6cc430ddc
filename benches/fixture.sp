* fixture: ADC loads and trim-pin drivers shared by the benches

* ADC input, 1.6 pF on each side
.subckt adc_load P N
cadc_p P 0 1.6p
cadc_n N 0 1.6p
.ends adc_load

* Trim code through 1 kOhm, static from the operating point on
* Pins that switch after time zero leave the trim and VCP settling for several hundred ns on the
* drawn core, under the first pulse, and leave the AC benches at code 0.
.subckt code_pins B0 B1 B2 B3 B4 B5 params: code=32 level=1.2
vbit0 drive0 0 {level*(code - 2*floor(code/2))}
vbit1 drive1 0 {level*(floor(code/2) - 2*floor(code/4))}
vbit2 drive2 0 {level*(floor(code/4) - 2*floor(code/8))}
vbit3 drive3 0 {level*(floor(code/8) - 2*floor(code/16))}
vbit4 drive4 0 {level*(floor(code/16) - 2*floor(code/32))}
vbit5 drive5 0 {level*(floor(code/32) - 2*floor(code/64))}
rbit0 drive0 B0 1k
rbit1 drive1 B1 1k
rbit2 drive2 B2 1k
rbit3 drive3 B3 1k
rbit4 drive4 B4 1k
rbit5 drive5 B5 1k
.ends code_pins
