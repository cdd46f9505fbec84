* integrator_ac : integrator amplifier loop gain in reset and in both orientations
* ==============================================================================
* integrator_ac.sp : integrator loop gain and phase margin
* ==============================================================================

* The loop closes inside integrator_core, so it is driven at the amplifier's
* non-inverting input instead. With VCM from an ideal 1 V AC source the summing
* node returns H = T / (1 + T), and T = H / (1 - H). The amplifier's common-mode
* gain spoils this below about 10 kHz, so loop gain is reported at 100 kHz. Near
* crossover it agrees with a series break at INN to within a few degrees.

* In integration the comparator's auto-zero nodes float and the operating point
* does not converge at slow_cold. A 10 Gohm shunt on every node gives them a DC
* level and moves the phase margins by less than a degree.
.option rshunt=1e10

.param vcm={vdd/2}
.param fs={0.34 - 0.3*(vdd-1.2)}

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------
Vdda VDDA 0 {vdd}
Vhi  hi   0 {vdd}
Vlo  lo   0 0
Vdmp dump 0 {vcm}

* ------------------------------------------------------------------------------
* Reset, unity gain through the reset gate
* ------------------------------------------------------------------------------
Vcm_r  vcm_r 0 dc {vcm} ac 1
Ib_r   VDDA ib_r 1u
Ic_r   VDDA ibc_r 1u
It_r   tail_r 0 0.45u
Xcore_r VDDA 0 s_r out_r capp_r capn_r dump tail_r vcm_r lo hi
+ hi lo lo hi hi lo ib_r lo integrator_core
Xcmp_r VDDA 0 capn_r capp_r hi lo lo dec_r ibc_r lo comparator

* ------------------------------------------------------------------------------
* Integrating, orientation A at mid span and at the top
* ------------------------------------------------------------------------------
* A 1 GH inductor from OUT to S sets the operating point and is open above 1 kHz.
Vcm_a  vcm_a 0 dc {vcm} ac 1
Ib_a   VDDA ib_a 1u
Ic_a   VDDA ibc_a 1u
It_a   tail_a 0 0.45u
Lf_a   out_a s_a 1G
Xcore_a VDDA 0 s_a out_a capp_a capn_a dump tail_a vcm_a hi lo
+ hi lo lo hi lo hi ib_a lo integrator_core
Xcmp_a VDDA 0 capn_a capp_a lo hi lo dec_a ibc_a lo comparator

Vcm_at vcm_at 0 dc {vcm} ac 1
Ib_at  VDDA ib_at 1u
Ic_at  VDDA ibc_at 1u
It_at  tail_at 0 0.45u
Vo_at  out_at fb_at {fs}
Lf_at  fb_at s_at 1G
Xcore_at VDDA 0 s_at out_at capp_at capn_at dump tail_at vcm_at hi lo
+ hi lo lo hi lo hi ib_at lo integrator_core
Xcmp_at VDDA 0 capn_at capp_at lo hi lo dec_at ibc_at lo comparator

* ------------------------------------------------------------------------------
* Integrating, orientation B at mid span and at the bottom
* ------------------------------------------------------------------------------
Vcm_b  vcm_b 0 dc {vcm} ac 1
Ib_b   VDDA ib_b 1u
Ic_b   VDDA ibc_b 1u
It_b   tail_b 0 0.45u
Lf_b   out_b s_b 1G
Xcore_b VDDA 0 s_b out_b capp_b capn_b dump tail_b vcm_b hi lo
+ lo hi hi lo lo hi ib_b lo integrator_core
Xcmp_b VDDA 0 capn_b capp_b lo hi lo dec_b ibc_b lo comparator

Vcm_bb vcm_bb 0 dc {vcm} ac 1
Ib_bb  VDDA ib_bb 1u
Ic_bb  VDDA ibc_bb 1u
It_bb  tail_bb 0 0.45u
Vo_bb  fb_bb out_bb {fs}
Lf_bb  fb_bb s_bb 1G
Xcore_bb VDDA 0 s_bb out_bb capp_bb capn_bb dump tail_bb vcm_bb hi lo
+ lo hi hi lo lo hi ib_bb lo integrator_core
Xcmp_bb VDDA 0 capn_bb capp_bb lo hi lo dec_bb ibc_bb lo comparator

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
.control
op
ac dec 40 1k 1e9

let t_r  = v(s_r)/(v(vcm_r) - v(s_r))
let t_a  = v(s_a)/(v(vcm_a) - v(s_a))
let t_at = v(s_at)/(v(vcm_at) - v(s_at))
let t_b  = v(s_b)/(v(vcm_b) - v(s_b))
let t_bb = v(s_bb)/(v(vcm_bb) - v(s_bb))
let db_r  = db(t_r)
let db_a  = db(t_a)
let db_at = db(t_at)
let db_b  = db(t_b)
let db_bb = db(t_bb)
let ph_r  = 180/pi*ph(t_r)
let ph_a  = 180/pi*ph(t_a)
let ph_at = 180/pi*ph(t_at)
let ph_b  = 180/pi*ph(t_b)
let ph_bb = 180/pi*ph(t_bb)

meas ac ugf_r  when db_r=0 cross=last
meas ac ugf_a  when db_a=0 cross=last
meas ac ugf_at when db_at=0 cross=last
meas ac ugf_b  when db_b=0 cross=last
meas ac ugf_bb when db_bb=0 cross=last
meas ac phase_r  find ph_r  at=ugf_r
meas ac phase_a  find ph_a  at=ugf_a
meas ac phase_at find ph_at at=ugf_at
meas ac phase_b  find ph_b  at=ugf_b
meas ac phase_bb find ph_bb at=ugf_bb
meas ac gain_r find db_r at=100k

* Orientation A and B figures are the worse of mid span and span end.
* Phases are principal values, so a loop past -180 degrees reads negative.
let pm_reset_deg = 180 + phase_r
let pm_a = 180 + phase_a
let pm_at = 180 + phase_at
let pm_b = 180 + phase_b
let pm_bb = 180 + phase_bb
foreach name pm_reset_deg pm_a pm_at pm_b pm_bb
  if $name > 180
    let $name = $name - 360
  end
end
let pm_integrate_deg = pm_a
if pm_at < pm_integrate_deg
  let pm_integrate_deg = pm_at
end
if pm_b < pm_integrate_deg
  let pm_integrate_deg = pm_b
end
if pm_bb < pm_integrate_deg
  let pm_integrate_deg = pm_bb
end
let pm_orientation_a_deg = pm_a
if pm_at < pm_orientation_a_deg
  let pm_orientation_a_deg = pm_at
end
let pm_orientation_b_deg = pm_b
if pm_bb < pm_orientation_b_deg
  let pm_orientation_b_deg = pm_bb
end
let loop_gain_100khz_db = gain_r
let ugf_reset_mhz = ugf_r/1e6
let ugf_integrate_mhz = ugf_a/1e6

print pm_reset_deg
print pm_integrate_deg
print pm_orientation_a_deg
print pm_orientation_b_deg
print loop_gain_100khz_db
print ugf_reset_mhz
print ugf_integrate_mhz
.endc

.end
