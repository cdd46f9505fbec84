* PWDC8 wake-up from power-down, control RTL in d_cosim
* ==============================================================================
* wakeup.sp : integrator settling and VCM after PD release
* ==============================================================================
* The run starts from the power-down operating point. PD falls at 1 us with
* the clock running and CONVERT low, so the sequencer wakes and then idles in
* reset. tools/settle.py reads the integrator output against its mean over the
* last 0.5 us, which must move by under 0.1 mV from the 0.5 us before it.
.include ../spice/pwdc_core.sp

.param t_release=1u

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vdd}
iref vref iref_pin 1u
ciref iref_pin 0 1p

* clock running, pulse idle, PD released
vclk  clk_src   0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk  clk_src   clk 1k
vpul  pulse_src 0 pulse(0 {vdd} 13.7n 0.5n 0.5n 24.5n 50n)
rpul  pulse_src pulse 1k
vrst  rst_src   0 {vdd}
rrst  rst_src   rst_n 1k
vcnv  cnv_src   0 0
rcnv  cnv_src   convert 1k
rrt1  rate1     0 1k
rrt0  rate0     0 1k
vpd   pd_src    0 pwl(0 {vdd} {t_release} {vdd} {t_release + 0.5n} 0)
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
adac [d_window d_deint d_strobe d_phi_a d_phi_b d_reset_switch d_auto_zero]
+    [window deint strobe phi_a phi_b reset_switch auto_zero] to_analog
.model to_digital adc_bridge(in_low='vdd/2' in_high='vdd/2' rise_delay=50p fall_delay=50p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pwdc_control.vvp"]

.tran 1n 10u
.meas tran vcm_error_mv find par('abs(v(xcore.vcm) - vdd/2)*1000') at=9.9u
.meas tran out_v find v(xcore.out) at=9.9u

.control
run
wrdata integrator_out.txt v(xcore.out)
* Batch mode would run the analysis again after this block.
quit
.endc
.end
