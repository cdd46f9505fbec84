* code reading against known bit patterns
* Pin waveforms for code 0x4B (75) with VALID high from 10 to 11 us, then
* 0x0F with VALID again. Only the first conversion counts.
.param vdd=1.2 duty=0.29296875
.include ../../benches/measure_code.inc
vvalid valid 0 pwl(0 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0)
vc0 code0 0 pwl(0 0 9.999u 0 10u {vdd} 19.999u {vdd} 20u {vdd})
vc1 code1 0 pwl(0 0 9.999u 0 10u {vdd} 19.999u {vdd} 20u {vdd})
vc2 code2 0 pwl(0 0 9.999u 0 10u 0     19.999u 0     20u {vdd})
vc3 code3 0 pwl(0 0 9.999u 0 10u {vdd} 19.999u {vdd} 20u {vdd})
vc4 code4 0 pwl(0 0 9.999u 0 10u 0     19.999u 0     20u 0)
vc5 code5 0 pwl(0 0 9.999u 0 10u 0     19.999u 0     20u 0)
vc6 code6 0 pwl(0 0 9.999u 0 10u {vdd} 19.999u {vdd} 20u 0)
vc7 code7 0 pwl(0 0 9.999u 0 10u 0     19.999u 0     20u 0)
.tran 10n 25u
.end
