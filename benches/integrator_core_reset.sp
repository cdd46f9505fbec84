* integrator_core_reset : plate reset settling of the integrator core
* ==============================================================================
* integrator_core_reset.sp : plate reset settling of the integrator core
* ==============================================================================

* The core starts held in orientation A with 3 mV across the plates, about two
* cycles of the de-integration ramp, which is the most that a conversion leaves
* past its crossing before Done, and RESET rises at 50 ns. The comparator's inputs, a
* few fF against 32 pF, are left off.

.param vcm={vdd/2}
.param swing=3m
.param t_reset=50n

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------
Vdda VDDA 0 {vdd}
Vhi  hi   0 {vdd}
Vlo  lo   0 0
Vvcm vcm  0 {vcm}
Vdmp dump 0 {vcm}
Ib   VDDA ib   1u
It   tail 0    0.45u

* ------------------------------------------------------------------------------
* Reset edge
* ------------------------------------------------------------------------------
Vrst   reset   0 PWL(0 0 {t_reset} 0 {t_reset+1n} {vdd})
Vrst_b reset_b 0 PWL(0 {vdd} {t_reset} {vdd} {t_reset+1n} 0)

* ------------------------------------------------------------------------------
* Core, steering to DUMP
* ------------------------------------------------------------------------------
Xcore VDDA 0 s out capp capn dump tail vcm lo hi
+ hi lo lo hi reset reset_b ib lo integrator_core

.ic v(capp)={vcm} v(s)={vcm} v(capn)={vcm-swing} v(out)={vcm-swing}

.tran 0.5n 1.25u
.meas tran plates_start_mv find par('(v(capp) - v(capn))*1000') at={t_reset}
.meas tran plates_end_mv   find par('abs(v(capp) - v(capn))*1000') at=1.25u

.control
set num_threads=1
run
wrdata plate_difference.txt v(capp)-v(capn)
quit
.endc
.end
