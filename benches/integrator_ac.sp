* integrator_ac : integrator amplifier loop gain in reset and in both orientations
* ==============================================================================
* integrator_ac.sp : integrator loop gain and phase margin
* ==============================================================================

* The loop closes inside integrator_core, so it is driven at the amplifier's
* non-inverting input instead. Each copy has its own bias mirror, VCM buffer,
* sink, steering driver and comparator load. The amplifier's input VCM_AMP
* takes its DC level from the real buffer through 1 GH and a 1 V AC drive
* through 1 F, so nothing else sees the drive. The summing node returns
* H = T / (1 + T), and T = H / (1 - H). The amplifier's common-mode gain spoils
* this below about 10 kHz, so loop gain is reported at 100 kHz. Near crossover
* it agrees with a series break at INN to within a few degrees.

* In integration the comparator's auto-zero nodes float and the operating point
* does not converge at slow_cold. A 10 Gohm shunt on every node gives them a DC
* level and moves the phase margins by less than a degree.
.option rshunt=1e10

.param fs={0.34 - 0.3*(vdd-1.2)}

* ------------------------------------------------------------------------------
* One copy of the analog blocks around the integrator
* ------------------------------------------------------------------------------
* DEINT high holds STEER at the driver's own high level, so the integrating
* copies carry the sink current into S as in de-integration.
.subckt integrator_system VDDA VSS IREF DEINT S OUT VCM_AMP
+ PHI_A PHI_A_B PHI_B PHI_B_B RESET RESET_B AZ AZ_B
XBIAS VDDA VSS IREF VSS IB_STEER IB_DRV IB_AMP IB_CMP IB_VCM bias_mirror
XV    VDDA VSS VCM IB_VCM VSS vcm_buffer
XS    VDDA VSS TAIL DUMP VCM IB_STEER VSS steering_cell
XD    VDDA VSS VSS VSS DEINT STEER STEER_B VCM IB_DRV VSS steering_driver
XCORE VDDA VSS S OUT CAP_P CAP_N DUMP TAIL VCM_AMP STEER STEER_B
+     PHI_A PHI_A_B PHI_B PHI_B_B RESET RESET_B IB_AMP VSS integrator_core
XCMP  VDDA VSS CAP_N CAP_P AZ AZ_B VSS DECISION IB_CMP VSS comparator
Lvcm  VCM VCM_AMP 1G
Cw_vcm VCM    VSS 0.5p  $ wire estimate
Cw_dump DUMP  VSS 20f   $ wire estimate
Cw_ib1 IB_STEER VSS 50f $ wire estimate
Cw_ib2 IB_DRV VSS 50f   $ wire estimate
Cw_ib3 IB_AMP VSS 50f   $ wire estimate
Cw_ib4 IB_CMP VSS 50f   $ wire estimate
Cw_ib5 IB_VCM VSS 50f   $ wire estimate
.ends integrator_system

* ------------------------------------------------------------------------------
* Supplies and drive
* ------------------------------------------------------------------------------
Vdda VDDA 0 {vdd}
Vhi  hi   0 {vdd}
Vlo  lo   0 0
Rhi  hi   deint_hi 1k
Rlo  lo   deint_lo 1k
Vac  ac_in 0 dc 0 ac 1

* One 1 uA reference per copy, as at the IP's pin.
Iref_r  VDDA iref_r  1u
Iref_a  VDDA iref_a  1u
Iref_at VDDA iref_at 1u
Iref_b  VDDA iref_b  1u
Iref_bb VDDA iref_bb 1u

* ------------------------------------------------------------------------------
* Reset, unity gain through the reset gate, comparator auto-zeroing
* ------------------------------------------------------------------------------
Xsys_r VDDA 0 iref_r deint_lo s_r out_r vcm_r hi lo lo hi hi lo hi lo integrator_system
Cac_r  ac_in vcm_r 1

* ------------------------------------------------------------------------------
* Integrating, orientation A at mid span and at the top
* ------------------------------------------------------------------------------
* A 1 GH inductor from OUT to S sets the operating point and is open above 1 kHz.
Xsys_a VDDA 0 iref_a deint_hi s_a out_a vcm_a hi lo lo hi lo hi lo hi integrator_system
Cac_a  ac_in vcm_a 1
Lf_a   out_a s_a 1G

Xsys_at VDDA 0 iref_at deint_hi s_at out_at vcm_at hi lo lo hi lo hi lo hi integrator_system
Cac_at ac_in vcm_at 1
Vo_at  out_at fb_at {fs}
Lf_at  fb_at s_at 1G

* ------------------------------------------------------------------------------
* Integrating, orientation B at mid span and at the bottom
* ------------------------------------------------------------------------------
Xsys_b VDDA 0 iref_b deint_hi s_b out_b vcm_b lo hi hi lo lo hi lo hi integrator_system
Cac_b  ac_in vcm_b 1
Lf_b   out_b s_b 1G

Xsys_bb VDDA 0 iref_bb deint_hi s_bb out_bb vcm_bb lo hi hi lo lo hi lo hi integrator_system
Cac_bb ac_in vcm_bb 1
Vo_bb  fb_bb out_bb {fs}
Lf_bb  fb_bb s_bb 1G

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
