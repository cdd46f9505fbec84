* PWDC8 conversion: analog blocks on transistors, control RTL in d_cosim
* ==============================================================================
* conversion.sp : one conversion at a given duty
* ==============================================================================
.include ../spice/pwdc_core.sp
.include measure_code.inc

.param duty=0.5
.param phase=13.7n
.param edge=0.5n
.param period=100n
* A 2 ns step cap gave the same code as 0.5 ns at typical and 6.25 %, with the
* fractional errors 0.003 LSB apart, in 22 % less CPU time.
.param tmax=2n
.param tstop='(300 + 256*duty)*period'

* The IP starts in power-down and converts after PD falls at 300 ns.

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vdd}
iref vref iref_pin 1u
ciref iref_pin 0 1p

* clock and pulse through 1 kOhm with 0.5 ns edges
* The pulse runs at twice the clock, locked in frequency at an arbitrary phase.
vclk  clk_src   0 pulse(0 {vdd} {period/2} 0.5n 0.5n {period/2 - 0.5n} {period})
rclk  clk_src   clk 1k
* The width at half swing is exactly duty x 50 ns for any edge time.
vpul  pulse_src 0 pulse(0 {vdd} {phase} {edge} {edge} {duty*50n - edge} 50n)
rpul  pulse_src pulse 1k
vrst  rst_src   0 pwl(0 0 200n 0 200.5n {vdd})
rrst  rst_src   rst_n 1k
vcnv  cnv_src   0 {vdd}
rcnv  cnv_src   convert 1k
rrt1  rate1     0 1k
rrt0  rate0     0 1k
vpd   pd_src    0 pwl(0 {vdd} 300n {vdd} 300.5n 0)
rpd   pd_src    pd 1k

* IP
XCORE vdda vddd vddd_sw 0 iref_pin pulse pd
+     window deint strobe phi_a phi_b reset_switch auto_zero decision pwdc_core

* control RTL
aadc [clk pd rst_n convert decision rate1 rate0] [d_clk d_pd d_rst_n d_convert d_decision d_rate1 d_rate0]
+    to_digital
adut [d_clk d_pd d_rst_n d_convert d_decision d_rate1 d_rate0]
+    [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_overflow d_busy
+     d_window d_deint d_strobe d_phi_a d_phi_b d_reset_switch d_auto_zero d_waiting] control
adac [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_overflow d_busy
+     d_window d_deint d_strobe d_phi_a d_phi_b d_reset_switch d_auto_zero]
+    [code7 code6 code5 code4 code3 code2 code1 code0 valid overflow busy
+     window deint strobe phi_a phi_b reset_switch auto_zero] to_analog
.model to_digital adc_bridge(in_low='vdd/2' in_high='vdd/2' rise_delay=50p fall_delay=50p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pwdc_control.vvp"]

* outputs loaded as pins
cl0 code0 0 20f
cl1 code1 0 20f
cl2 code2 0 20f
cl3 code3 0 20f
cl4 code4 0 20f
cl5 code5 0 20f
cl6 code6 0 20f
cl7 code7 0 20f
clv valid 0 20f

* Only the vectors that the measurements read
.save v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+     v(deint) v(xcore.az) v(xcore.cap_n) v(xcore.cap_p) v(xcore.xcmp.gp) v(xcore.xcmp.gn)
+     v(xcore.xcmp.vb) v(xcore.xcmp.g2p) v(xcore.xcmp.g2n) v(xcore.xcmp.kp) v(xcore.xcmp.kn)

.tran 0.5n {tstop} 0 {tmax}
.csparam vdd={vdd}
.csparam duty={duty}
.csparam period={period}

.control
run
let deint_level = v(deint)
let az_level = v(xcore.az)
let plate = v(xcore.cap_n) - v(xcore.cap_p)
let gate = v(xcore.xcmp.gp) - v(xcore.xcmp.gn)
.endc
.include measure_fraction.inc

* held nodes against VB as auto-zero ends
.control
let held_at = t_az_open - 2e-9
let gp_from_vb = 1e3*(v(xcore.xcmp.gp) - v(xcore.xcmp.vb))
let gn_from_vb = 1e3*(v(xcore.xcmp.gn) - v(xcore.xcmp.vb))
let g2p_from_vb = 1e3*(v(xcore.xcmp.g2p) - v(xcore.xcmp.vb))
let g2n_from_vb = 1e3*(v(xcore.xcmp.g2n) - v(xcore.xcmp.vb))
let kp_from_vb = 1e3*(v(xcore.xcmp.kp) - v(xcore.xcmp.vb))
let kn_from_vb = 1e3*(v(xcore.xcmp.kn) - v(xcore.xcmp.vb))
meas tran held_gp_mv find gp_from_vb at=$&held_at
meas tran held_gn_mv find gn_from_vb at=$&held_at
meas tran held_g2p_mv find g2p_from_vb at=$&held_at
meas tran held_g2n_mv find g2n_from_vb at=$&held_at
meas tran held_kp_mv find kp_from_vb at=$&held_at
meas tran held_kn_mv find kn_from_vb at=$&held_at
meas tran vb_az_v find v(xcore.xcmp.vb) at=$&held_at
.endc

* Batch mode would run the analysis again after the control blocks.
.control
quit
.endc
.end
