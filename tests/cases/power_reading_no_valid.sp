* power reading with VALID never asserted, which must fail
.param vdd=1.2
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
ra vdda 0 12k
rd vddd 0 24k
vbusy busy 0 pwl(0 0 1u 0 1.01u {vdd})
vvalid valid 0 0
.tran 10n 6u
.csparam vdd={vdd}
.control
run
.endc
.include ../../benches/measure_power.inc
.control
quit
.endc
.end
