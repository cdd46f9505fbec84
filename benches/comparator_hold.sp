* comparator_hold : held-gate residual after auto-zero and a 52 us hold
* ==============================================================================
* comparator_hold.sp : comparator residual and preamplifier delay
* ==============================================================================

* The inputs follow the plates of a full-scale conversion. INP (the plate on
* OUT) ramps up by the full scale while integrating, returns to S at the flip,
* and INN then ramps from S minus the full scale back past S. The residual is
* GP - GN where the inputs meet again, against its level just before AZ falls,
* so it holds the switch injection and the droop of the hold.
*
* After the crossing INN turns back 2 mV past S, so the inputs cross twice at
* the same rate within 0.3 us. The threshold is the input difference at which
* KP - KN, the latch inputs, returns to its auto-zero level, taken as the mean
* of the two crossings (residual_mv). Half their difference over the slope is
* the preamplifier delay. The latch is not strobed.
*
* A first conversion that ends without a crossing, as at code 255, precedes
* the measured one, so the 300 ns auto-zero starts with every stage driven to
* one side.

.param vcm={vdd/2}
.param fs=0.36
.param tint=25.6u
.param tflip=0.2u
.param slope={fs/tint}
.param t0a=1u
.param t1a={t0a + 0.2u}
.param t2a={t1a + tint}
.param t3a={t2a + tflip}
.param t4a={t3a + tint/2}
.param taz={t4a + 0.35u}
.param t1={taz + 0.2u}
.param t2={t1 + tint}
.param t3={t2 + tflip}
.param t4={t3 + tint}
.param turn={2m/slope}
.param tend={t4 + 2*turn + 0.1u}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdda VDDA 0 {vdd}
Iref VDDA iref 1u
Ciref iref 0 1p
XBIAS VDDA 0 iref 0 ib_steer ib_drv ib_amp ib_cmp ib_vcm bias_mirror

* Receiving diodes of the unused outputs
XD1 ib_steer ib_steer 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD2 ib_drv   ib_drv   0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD3 ib_amp   ib_amp   0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD4 ib_vcm   ib_vcm   0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* Plates and controls
* ------------------------------------------------------------------------------
Vinp inp_src 0 pwl(0 {vcm} {t1a} {vcm} {t2a} {vcm + fs} {t2a + 20n} {vcm + fs} {t2a + 40n} {vcm}
+ {t1} {vcm} {t2} {vcm + fs} {t2 + 20n} {vcm + fs} {t2 + 40n} {vcm} {tend} {vcm})
Vinn inn_src 0 pwl(0 {vcm} {t3a - 20n} {vcm} {t3a} {vcm - fs} {t4a} {vcm - fs/2} {t4a + 10n} {vcm}
+ {t3 - 20n} {vcm} {t3} {vcm - fs} {t4 + turn} {vcm + 2m} {tend} {vcm + 2m - slope*(tend - t4 - turn)})
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Vaz   az   0 pwl(0 {vdd} {t0a} {vdd} {t0a + 0.1n} 0 {t4a + 50n} 0 {t4a + 50.1n} {vdd} {taz} {vdd} {taz + 0.1n} 0)
Vazb  az_b 0 pwl(0 0 {t0a} 0 {t0a + 0.1n} {vdd} {t4a + 50n} {vdd} {t4a + 50.1n} 0 {taz} 0 {taz + 0.1n} {vdd})
Vstb  strobe 0 0
XDUT VDDA 0 inp inn az az_b strobe decision ib_cmp 0 comparator
Cdec decision 0 5f

* Instants for the control block
Vtaz  time_az  0 {taz - 5n}
Vtinj time_inj 0 {taz + 100n}
Vt4   time_end 0 {t4}
Vtnr  time_near 0 {t4 - 0.5u}
Vtrn  time_turn 0 {t4 + turn}
Vslp  rate     0 {slope*1e-6}

.tran 2n {tend} 0 20n
.save v(xdut.gp) v(xdut.gn) v(xdut.kp) v(xdut.kn) v(inp) v(inn) v(time_az) v(time_inj) v(time_end) v(time_near) v(time_turn) v(rate)

.control
run
let at_az = v(time_az)[0]
let at_inj = v(time_inj)[0]
let at_end = v(time_end)[0]
let at_near = v(time_near)[0]
let at_turn = v(time_turn)[0]
let volts_per_us = v(rate)[0]
let gate = v(xdut.gp) - v(xdut.gn)
let latch = v(xdut.kp) - v(xdut.kn)
let input = v(inp) - v(inn)
meas tran gate_az find gate at=$&at_az
meas tran latch_az find latch at=$&at_az
meas tran gate_end find gate at=$&at_end
meas tran gate_inj find gate at=$&at_inj
meas tran t_fall when latch=$&latch_az fall=1 from=$&at_near
meas tran t_rise when latch=$&latch_az rise=1 from=$&at_turn
meas tran input_fall find input at=$&t_fall
meas tran input_rise find input at=$&t_rise
let gate_residual_mv = 1e3 * (gate_end - gate_az)
let injection_mv = 1e3 * (gate_inj - gate_az)
let residual_mv = 1e3 * (input_fall + input_rise) / 2
let delay_ns = 1e3 * abs(input_rise - input_fall) / 2 / volts_per_us
print gate_residual_mv
print injection_mv
print residual_mv
print delay_ns
quit
.endc

.end
