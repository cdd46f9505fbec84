* mismatch_pulse : steering charge error over 512 pulses, one mismatch sample
* ==============================================================================
* mismatch_pulse.sp : charge error of the pulse path against duty
* ==============================================================================

* The deck of pulse_charge at 6.25, 50 and 93.75 % duty. The charge of 8
* pulses, after 4 that settle the rails, is compared with the continuous
* current over their high time and scaled to the 512 pulses of a window. The
* error is printed in LSB, 100 ns of full current. The window's own edges,
* once per conversion, are left out. The 0.1 ns pulse, the 0.1 ns gap and the
* 25 ns pulse are also printed as shrink, the width less the charge over the
* continuous current, in ps as pulse_charge prints it, so the model can bend
* both ends of its transfer with each sample.

* Statistical models: each run is one mismatch sample. The pair's devices
* are separate instances, so each draws its own threshold.
.param mc_mm_switch=1

* The charge tolerance must sit far below the 0.5 aC of 1 ps of current. At
* the default 10 fC the shrink of a 0.3 ns pulse moved by 130 ps with the
* time step, and with 1e-18 it agrees with reltol 1e-6 within 1 ps.
.option chgtol=1e-18

.param pair_w=1u
.param pair_l=0.5u
.param pair_ad={pair_w*0.34u}
.param pair_as={pair_w*0.17u}
.param pair_pd={2*(pair_w + 0.34u)}
.param pair_ps={pair_w + 0.34u}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdda  VDDA 0 {vdd}
Iref  VDDA iref 1u
Ciref iref 0 1p
XBIAS VDDA 0 iref 0 ib_steer ib_drv ib_amp ib_cmp ib_vcm bias_mirror
XD1   ib_cmp ib_cmp 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XVCM  VDDA 0 vcm ib_vcm 0 vcm_buffer
Cw_vcm vcm 0 0.5p

* ------------------------------------------------------------------------------
* Pulse path
* ------------------------------------------------------------------------------
Vpul  pulse_src 0 pulse(0 {vdd} 20n 0.1n 0.1n 0.9n 50n)
Rpul  pulse_src pulse 1k
Vwin  window 0 {vdd}
XDRV  VDDA 0 pulse window 0 steer steer_b vcm ib_drv 0 steering_driver
XSINK VDDA 0 tail dump vcm ib_steer 0 steering_cell
Cw_dump dump 0 20f

* Copy of the steering pair, sharing one source diffusion as in the core
XP1   s_pair steer   tail 0 sg13_lv_nmos w={pair_w} l={pair_l} ng=1 ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
XP2   dump   steer_b tail 0 sg13_lv_nmos w={pair_w} l={pair_l} ng=1 ad={pair_ad} as={pair_as} pd={pair_pd} ps={pair_ps}
Vmeas s s_pair 0

* ------------------------------------------------------------------------------
* Integrator in orientation A, its own pair off
* ------------------------------------------------------------------------------
Vhi   hi 0 {vdd}
Vrst  rst   0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
Vrstb rst_b 0 pwl(0 0 10n 0 10.1n {vdd})
XCORE VDDA 0 s out cap_p cap_n dump 0 vcm 0 0
+     hi 0 0 hi rst rst_b ib_amp 0 integrator_core

.control
set num_threads=1
op
let supply = v(vdda)
set supply = $&supply

* Continuous current: PULSE held high
alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 100u 200u ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
let current = charge / 0.4u
set current = $&current
set failed = 0
if charge < -1
  set failed = 1
end

* 3.125n pulses
alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 3.025n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let error_6_lsb = 512 * (charge / 8 - $current * 3.125n) / ($current * 100n)
print error_6_lsb

* 25n pulses
alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 24.9n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let error_50_lsb = 512 * (charge / 8 - $current * 25n) / ($current * 100n)
print error_50_lsb
let shrink_w25_ps = 1e12 * (25n - charge / (8 * $current))
print shrink_w25_ps

* 46.875n pulses
alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 46.775n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let error_94_lsb = 512 * (charge / 8 - $current * 46.875n) / ($current * 100n)
print error_94_lsb

* 0.1n pulses, the source's top 1 fs wide
alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 1f 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_w0p1_ps = 1e12 * (0.1n - charge / (8 * $current))
print shrink_w0p1_ps

* 0.1n gaps
alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 49.8n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_g0p1_ps = 1e12 * (49.9n - charge / (8 * $current))
print shrink_g0p1_ps

* A failed measure voids the run.
if $failed > 0
  echo mismatch_pulse: a charge measure failed
  quit 1
end
quit
.endc

.end
