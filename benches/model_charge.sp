* model_charge : charge of one steering pulse against width and gap, for the model
* ==============================================================================
* model_charge.sp : pulse and gap shrink, current, capacitance and leakage
* ==============================================================================

* The circuit of pulse_charge: the IP's driver, sink, VCM buffer and bias
* mirror, and a copy of the steering pair feeding S of the core through an
* ammeter. Each width or gap runs as its own transient at 20 MHz through
* 1 kOhm, with source edges of the parameter edge (0.1 ns unless set). Four
* pulses settle the rails and the next four are integrated. The shrink is the
* width less the charge over the continuous current. Widths of 0.1 to 5 ns
* run with long gaps, gaps of 0.1 to 5 ns with long pulses, and the 25 ns
* pulse gives the shrink far from both. Below 0.3 ns the points are 25 to
* 50 ps apart, because the charge of a runt pulse steps within one LSB of
* width (0.195 ns) and the model interpolates linearly.
*
* The leakage run holds PULSE low, so the copy's S device is off as in the
* gaps of the window, and its drain current is read against the continuous
* current. The capacitance is the continuous charge over the step of the
* plates, CAP_N - CAP_P.

* The charge tolerance must sit far below the 0.5 aC of 1 ps of current.
.option chgtol=1e-18

.param edge=0.1n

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
Vpul  pulse_src 0 pulse(0 {vdd} 20n {edge} {edge} 0.9n 50n)
Rpul  pulse_src pulse 1k
Vwin  window 0 {vdd}
XDRV  VDDA 0 pulse window 0 steer steer_b vcm ib_drv 0 steering_driver
XSINK VDDA 0 tail dump vcm ib_steer 0 steering_cell
Cw_dump dump 0 20f

* The control block cannot read a parameter, so the edge is read as a voltage.
Vedge edge_time 0 {edge}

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
let edge = v(edge_time)
set edge = $&edge
echo "edge = $edge"
set failed = 0

* Continuous current and capacitance: PULSE held high
alter @vpul[pulse] = [ 0 $supply 20n $edge $edge 100u 200u ]
tran 0.05n 0.41u 0 0.5n
let charge = -1e3
let plate_start = -1e3
let plate_end = -1e3
let plate = v(cap_n) - v(cap_p)
meas tran charge integ i(vmeas) from=0.2u to=0.4u
meas tran plate_start find plate at=0.2u
meas tran plate_end find plate at=0.4u
if charge < 1e-15
  set failed = 1
end
if plate_end - plate_start < 1e-4
  set failed = 1
end
let current = charge / 0.2u
let capacitance = charge / (plate_end - plate_start)
echo "current = $&current"
echo "capacitance = $&capacitance"
set current = $&current

* Leakage: PULSE held low
alter @vpul[pulse] = [ 0 0 20n $edge $edge 100u 200u ]
tran 0.05n 0.41u 0 0.5n
let charge = -1e3
meas tran charge integ i(vmeas) from=0.2u to=0.4u
if charge < -1
  set failed = 1
end
let leakage = charge / 0.2u
echo "leakage = $&leakage"

* Widths with 45 ns gaps or more. The source's width is one edge short of
* the width at half swing, and at least 1 fs.
foreach width 0.1n 0.125n 0.15n 0.175n 0.2n 0.25n 0.3n 0.5n 1n 5n 25n
  let high = $width - $edge
  if high < 1f
    let high = 1f
  end
  alter @vpul[pulse] = [ 0 $supply 20n $edge $edge $&high 50n ]
  tran 0.05n 0.41u 0 0.5n
  let charge = -1e3
  meas tran charge integ i(vmeas) from=0.2u to=0.4u
  if charge < -1
    set failed = 1
  end
  let shrink = $width - charge / (4 * $current)
  echo "width $width shrink $&shrink"
end

* Gaps with 45 ns pulses or more
foreach gap 0.1n 0.125n 0.15n 0.175n 0.2n 0.25n 0.3n 0.5n 1n 5n
  let high = 50n - $gap - $edge
  alter @vpul[pulse] = [ 0 $supply 20n $edge $edge $&high 50n ]
  tran 0.05n 0.41u 0 0.5n
  let charge = -1e3
  meas tran charge integ i(vmeas) from=0.2u to=0.4u
  if charge < -1
    set failed = 1
  end
  let shrink = 50n - $gap - charge / (4 * $current)
  echo "gap $gap shrink $&shrink"
end

* A failed measure voids the run.
if $failed > 0
  echo model_charge: a measure failed
  quit 1
end
quit
.endc

.end
