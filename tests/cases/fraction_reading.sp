* fraction reading: plate 0.3 LSB late, comparator 0.2 LSB early, at 6.25 %
.param vdd=1.2
.param duty=0.0625
.param period=100n
vdeint deint 0 pwl(0 0 9.995u 0 10.005u {vdd})
vaz    az    0 pwl(0 0 1.5u 0 1.51u {vdd} 4.995u {vdd} 5.005u 0)
* plate falls through zero 16.3 cycles after DEINT, the gates through their
* balance point of 0.2 V at 15.8 cycles
vplate plate 0 pwl(0 0 6u 0 10u 0.05 {10u + 16.3*period} 0 12u -0.02)
vgate  gate  0 pwl(0 0.2 6u 0.2 10u 0.25 {10u + 15.8*period} 0.2 12u 0.18)
.tran 5n 13u
.csparam vdd={vdd}
.csparam duty={duty}
.csparam period={period}
.control
run
let deint_level = v(deint)
let az_level = v(az)
let plate = v(plate)
let gate = v(gate)
.endc
.include ../../benches/measure_fraction.inc
.control
quit
.endc
.end
