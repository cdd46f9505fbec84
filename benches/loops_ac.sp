* loops_ac : phase margins of the dump clamp, VCM buffer and VHI rail loops
* ==============================================================================
* loops_ac.sp : phase margin of every loop outside the integrator
* ==============================================================================

* Each loop closes inside one block, so no series source can be inserted. Two
* methods are used instead, both checked against a Tian break in an opened copy
* of the block (within 3 degrees).
*
* Two-node injection: a 1 A AC current is injected, in two separate copies, at
* the node X that the loop's output device drives and at that device's gate Y.
* With K the four closed-loop transfer impedances, T = -Kxy Kyx / (Kxx Kyy).
* Reverse transmission from Y to X is neglected.
*
* Reference injection: where the loop is a unity-gain follower of an internal
* reference, the reference is driven through 1 F and T = H / (1 - H), with H
* the loop node over the reference.

* ------------------------------------------------------------------------------
* One copy of the analog blocks around the loops
* ------------------------------------------------------------------------------
* The integrator core is in reset, so its amplifier holds S and loads VCM with
* its input. DEINT high steers the current to S, DEINT low to DUMP.
.subckt loop_system VDDA VSS IREF DEINT
XBIAS VDDA VSS IREF VSS IB_STEER IB_DRV IB_AMP IB_CMP IB_VCM bias_mirror
XV    VDDA VSS VCM IB_VCM VSS vcm_buffer
XS    VDDA VSS TAIL DUMP VCM IB_STEER VSS steering_cell
XD    VDDA VSS VSS VSS DEINT STEER STEER_B VCM IB_DRV VSS steering_driver
XCORE VDDA VSS S OUT CAP_P CAP_N DUMP TAIL VCM STEER STEER_B
+     VDDA VSS VSS VDDA VDDA VSS IB_AMP VSS integrator_core
Cw_vcm VCM    VSS 0.5p  $ wire estimate
Cw_dump DUMP  VSS 20f   $ wire estimate
Cw_ib1 IB_STEER VSS 50f $ wire estimate
Cw_ib2 IB_DRV VSS 50f   $ wire estimate
Cw_ib3 IB_AMP VSS 50f   $ wire estimate
Cw_ib5 IB_VCM VSS 50f   $ wire estimate
.ends loop_system

* ------------------------------------------------------------------------------
* Supplies and copies
* ------------------------------------------------------------------------------
Vdda  vdda 0 {vdd}
Vhi   hi   0 {vdd}
Rhi   hi   deint_hi 1k
Rlo   0    deint_lo 1k

* One 1 uA reference per copy, as at the IP's pin.
Iref1 vdda iref1 1u
Iref2 vdda iref2 1u
Iref3 vdda iref3 1u
Iref4 vdda iref4 1u
Iref5 vdda iref5 1u
Iref6 vdda iref6 1u
Iref7 vdda iref7 1u

* VCM buffer: injection at VCM and at the follower gate G
Xvcm_x vdda 0 iref1 deint_lo loop_system
Ivcm_x 0 xvcm_x.vcm dc 0 ac 1
Xvcm_y vdda 0 iref2 deint_lo loop_system
Ivcm_y 0 xvcm_y.xv.g dc 0 ac 1

* Dump clamp with the dump device on: injection at DUMP and at Y
Xon_x vdda 0 iref3 deint_lo loop_system
Ion_x 0 xon_x.dump dc 0 ac 1
Xon_y vdda 0 iref4 deint_lo loop_system
Ion_y 0 xon_y.xs.y dc 0 ac 1

* Dump clamp with the dump device off
Xoff_x vdda 0 iref5 deint_hi loop_system
Ioff_x 0 xoff_x.dump dc 0 ac 1
Xoff_y vdda 0 iref6 deint_hi loop_system
Ioff_y 0 xoff_y.xs.y dc 0 ac 1

* VHI rail: the amplifier holds the replica source RS on REF
Xvhi vdda 0 iref7 deint_lo loop_system
Vvhi inj_vhi 0 dc 0 ac 1
Cvhi inj_vhi xvhi.xd.ref 1

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------

.control
ac dec 40 1k 1g

let t_vcm = -v(xvcm_y.vcm)*v(xvcm_x.xv.g)/(v(xvcm_x.vcm)*v(xvcm_y.xv.g))
let t_on = -v(xon_y.dump)*v(xon_x.xs.y)/(v(xon_x.dump)*v(xon_y.xs.y))
let t_off = -v(xoff_y.dump)*v(xoff_x.xs.y)/(v(xoff_x.dump)*v(xoff_y.xs.y))
let h_vhi = v(xvhi.xd.rs)/v(xvhi.xd.ref)
let t_vhi = h_vhi/(1 - h_vhi)

* Gain in dB and phase in degrees, the phase referred to its value at 1 kHz
let g_vcm = db(t_vcm)
let g_on = db(t_on)
let g_off = db(t_off)
let g_vhi = db(t_vhi)
let p_vcm = 180/pi*cph(t_vcm) - 360*floor((180/pi*cph(t_vcm)[0] + 180)/360)
let p_on = 180/pi*cph(t_on) - 360*floor((180/pi*cph(t_on)[0] + 180)/360)
let p_off = 180/pi*cph(t_off) - 360*floor((180/pi*cph(t_off)[0] + 180)/360)
let p_vhi = 180/pi*cph(t_vhi) - 360*floor((180/pi*cph(t_vhi)[0] + 180)/360)

meas ac crossing_vcm_hz when g_vcm=0 fall=1
meas ac crossing_on_hz when g_on=0 fall=1
meas ac crossing_off_hz when g_off=0 fall=1
meas ac crossing_vhi_hz when g_vhi=0 fall=1
meas ac phase_vcm find p_vcm at=crossing_vcm_hz
meas ac phase_on find p_on at=crossing_on_hz
meas ac phase_off find p_off at=crossing_off_hz
meas ac phase_vhi find p_vhi at=crossing_vhi_hz

* Worst case of the two clamp states, and of the three loops (min(a, b) is
* written as (a + b - |a - b|) / 2)
let pm_vcm_deg = 180 + phase_vcm
let pm_clamp_on_deg = 180 + phase_on
let pm_clamp_off_deg = 180 + phase_off
let pm_vhi_deg = 180 + phase_vhi
let pm_clamp_deg = (pm_clamp_on_deg + pm_clamp_off_deg - abs(pm_clamp_on_deg - pm_clamp_off_deg))/2
let min_three = (pm_vcm_deg + pm_clamp_deg - abs(pm_vcm_deg - pm_clamp_deg))/2
let min_three = (min_three + pm_vhi_deg - abs(min_three - pm_vhi_deg))/2
let ugf_vcm_mhz = crossing_vcm_hz/1e6
let ugf_clamp_on_mhz = crossing_on_hz/1e6
let ugf_clamp_off_mhz = crossing_off_hz/1e6
let ugf_vhi_mhz = crossing_vhi_hz/1e6
print pm_vcm_deg pm_clamp_on_deg pm_clamp_off_deg pm_clamp_deg pm_vhi_deg
print ugf_vcm_mhz ugf_clamp_on_mhz ugf_clamp_off_mhz ugf_vhi_mhz

let min_pm_deg = min_three
print min_pm_deg
quit
.endc
.end
