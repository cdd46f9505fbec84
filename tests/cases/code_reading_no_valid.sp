* code reading with VALID never asserted, which must fail
.param vdd=1.2 duty=0.5
.include ../../benches/measure_code.inc
vvalid valid 0 0
vc0 code0 0 0
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 0
vc6 code6 0 0
vc7 code7 0 0
.tran 10n 5u
.end
