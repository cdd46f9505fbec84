* PWDC8 chip: every block on transistors, logic as its gate-level netlist in d_cosim
* ==============================================================================
* chip_cosim.sp : one whole conversion at 6.25 % duty, gate-level logic
* ==============================================================================
.include ../spice/pwdc_core.sp
.include ../spice/pwdc.sp
.include measure_code.inc

.param duty=0.0625
.param phase=13.7n
.param pd_release=300n
.param tstop='(300 + 256*duty)*100n'

* ------------------------------------------------------------------------------
* Logic in Icarus
* ------------------------------------------------------------------------------
* This replaces the transistor netlist of pwdc_logic with the same ports. The
* outputs reach the analog blocks through the kit drivers in pwdc_core, on the
* switched rail. pwdc_gates.vvp is compiled in the run folder from the
* synthesised Verilog.
.subckt pwdc_logic clk pd rst_n convert decision rate_0 rate_1 code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7
+ valid overflow busy waiting window deint strobe phi_a phi_b reset_switch auto_zero VDDD_SW VDDD VSS
aadc [clk pd rst_n convert decision rate_1 rate_0] [d_clk d_pd d_rst_n d_convert d_decision d_rate1 d_rate0]
+    to_digital
adut [d_clk d_pd d_rst_n d_convert d_decision d_rate1 d_rate0]
+    [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_overflow d_busy
+     d_window d_deint d_strobe d_phi_a d_phi_b d_reset_switch d_auto_zero d_waiting] gates
adac [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_overflow d_busy
+     d_window d_deint d_strobe d_phi_a d_phi_b d_reset_switch d_auto_zero d_waiting]
+    [code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0 valid overflow busy
+     window deint strobe phi_a phi_b reset_switch auto_zero waiting] to_analog
.ends pwdc_logic
.model to_digital adc_bridge(in_low='vdd/2' in_high='vdd/2' rise_delay=50p fall_delay=50p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
.model gates d_cosim simulation="ivlng" sim_args=["./pwdc_gates.vvp"]

* The IP starts in power-down and converts after PD falls at 300 ns.
.include chip_sources.inc

.save v(valid) v(busy) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vdda) i(vddd)
.tran 0.5n {tstop}
.csparam vdd={vdd}

.control
run
.endc
.include measure_power.inc
.control
quit
.endc
.end
