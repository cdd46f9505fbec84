* pulse_charge : charge of one steering pulse against its width and gap
* ==============================================================================
* pulse_charge.sp : per-pulse width shrink of the pulse path
* ==============================================================================

* The driver, the sink, the VCM buffer and the bias mirror are the IP's own.
* The core integrates in orientation A with its own steering pair held off,
* and a copy of the pair feeds S through an ammeter, so the charge of each
* pulse is read as current. Each width runs as its own transient at 20 MHz
* from 0.1 ns source edges through 1 kOhm: 4 pulses settle the rails, and
* the next 8 are integrated (the next 8 agree within 0.5 ps). The shrink is the width less the charge over the
* continuous current, in ps. Widths above 25 ns are read as gaps (50 ns less
* the width). spread_ps is the range over widths 0.1 to 25 ns and gaps
* 0.1 to 25 ns. TAIL's largest departure from its settled level is read
* around the last pulse of the 0.1 ns and 1 ns runs, and the current of the
* S device is read with PULSE held low.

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
print current

* S device off, PULSE held low
alter @vpul[pulse] = [ 0 0 20n 0.1n 0.1n 1n 50n ]
tran 0.05n 0.22u 0 0.5n
let s_off = -1e3
meas tran s_off avg i(vmeas) from=0.1u to=0.2u
if s_off < -1
  set failed = 1
end
let s_off_current_na = 1e9 * s_off
print s_off_current_na

* One transient for each width: 8 pulses integrated after 4

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 1f 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_w0p1_ps = 1e12 * (0.1n - charge / (8 * $current))
print shrink_w0p1_ps
set w0p1 = $&shrink_w0p1_ps
let tail_level = v(tail)
set tail_from = 560e-9
set tail_edge = 569.5e-9
set tail_to = 580e-9
.endc
.include measure_tail.inc
.control
if $tail_failed > 0
  set failed = 1
end
let tail_excursion_w0p1_mv = tail_excursion_mv
print tail_excursion_w0p1_mv

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 0.05n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_w0p15_ps = 1e12 * (0.15n - charge / (8 * $current))
print shrink_w0p15_ps
set w0p15 = $&shrink_w0p15_ps

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 0.1n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_w0p2_ps = 1e12 * (0.2n - charge / (8 * $current))
print shrink_w0p2_ps
set w0p2 = $&shrink_w0p2_ps

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 0.2n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_w0p3_ps = 1e12 * (0.3n - charge / (8 * $current))
print shrink_w0p3_ps
set w0p3 = $&shrink_w0p3_ps

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 0.4n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_w0p5_ps = 1e12 * (0.5n - charge / (8 * $current))
print shrink_w0p5_ps
set w0p5 = $&shrink_w0p5_ps

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 0.9n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_w1_ps = 1e12 * (1n - charge / (8 * $current))
print shrink_w1_ps
set w1 = $&shrink_w1_ps
let tail_level = v(tail)
set tail_from = 560e-9
set tail_edge = 569.5e-9
set tail_to = 580e-9
.endc
.include measure_tail.inc
.control
if $tail_failed > 0
  set failed = 1
end
let tail_excursion_w1_mv = tail_excursion_mv
print tail_excursion_w1_mv

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 1.9n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_w2_ps = 1e12 * (2n - charge / (8 * $current))
print shrink_w2_ps
set w2 = $&shrink_w2_ps

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 4.9n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_w5_ps = 1e12 * (5n - charge / (8 * $current))
print shrink_w5_ps
set w5 = $&shrink_w5_ps

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 9.9n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_w10_ps = 1e12 * (10n - charge / (8 * $current))
print shrink_w10_ps
set w10 = $&shrink_w10_ps

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 24.9n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_w25_ps = 1e12 * (25n - charge / (8 * $current))
print shrink_w25_ps
set w25 = $&shrink_w25_ps

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 44.9n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_g5_ps = 1e12 * (45n - charge / (8 * $current))
print shrink_g5_ps
set g5 = $&shrink_g5_ps

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 47.9n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_g2_ps = 1e12 * (48n - charge / (8 * $current))
print shrink_g2_ps
set g2 = $&shrink_g2_ps

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 48.9n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_g1_ps = 1e12 * (49n - charge / (8 * $current))
print shrink_g1_ps
set g1 = $&shrink_g1_ps

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 49.4n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_g0p5_ps = 1e12 * (49.5n - charge / (8 * $current))
print shrink_g0p5_ps
set g0p5 = $&shrink_g0p5_ps

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 49.6n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_g0p3_ps = 1e12 * (49.7n - charge / (8 * $current))
print shrink_g0p3_ps
set g0p3 = $&shrink_g0p3_ps

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 49.7n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_g0p2_ps = 1e12 * (49.8n - charge / (8 * $current))
print shrink_g0p2_ps
set g0p2 = $&shrink_g0p2_ps

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 49.75n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_g0p15_ps = 1e12 * (49.85n - charge / (8 * $current))
print shrink_g0p15_ps
set g0p15 = $&shrink_g0p15_ps

alter @vpul[pulse] = [ 0 $supply 20n 0.1n 0.1n 49.8n 50n ]
tran 0.05n 0.62u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.6u
if charge < -1
  set failed = 1
end
let shrink_g0p1_ps = 1e12 * (49.9n - charge / (8 * $current))
print shrink_g0p1_ps
set g0p1 = $&shrink_g0p1_ps

* Range over the judged widths and gaps
* Each value goes in on its own, since a list of negative numbers reads as a
* difference.
let judged = vector(18)
let judged[0] = $w0p1
let judged[1] = $w0p15
let judged[2] = $w0p2
let judged[3] = $w0p3
let judged[4] = $w0p5
let judged[5] = $w1
let judged[6] = $w2
let judged[7] = $w5
let judged[8] = $w10
let judged[9] = $w25
let judged[10] = $g5
let judged[11] = $g2
let judged[12] = $g1
let judged[13] = $g0p5
let judged[14] = $g0p3
let judged[15] = $g0p2
let judged[16] = $g0p15
let judged[17] = $g0p1
let spread_ps = vecmax(judged) - vecmin(judged)
print spread_ps

* A failed measure voids the run.
if $failed > 0
  echo pulse_charge: a measure failed
  quit 1
end
quit
.endc

.end
