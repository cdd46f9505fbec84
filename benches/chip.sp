* PWDC8 chip: every block on transistors, logic from the synthesised netlist
* ==============================================================================
* chip.sp : one whole conversion at 6.25 % duty, with supply power
* ==============================================================================
.include ../spice/pwdc_core.sp
.include ../spice/pwdc.sp
.include ../build/synth/pwdc_logic.sp
.include measure_code.inc

.param duty=0.0625
.param phase=13.7n
.param tstop='(300 + 256*duty)*100n'

* The IP starts in power-down and converts after PD falls at 300 ns.


* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vdd}
iref vref iref_pin 1u
ciref iref_pin 0 1p

* clock and pulse through 1 kOhm with 0.5 ns edges
vclk  clk_src   0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk  clk_src   clk 1k
vpul  pulse_src 0 pulse(0 {vdd} {phase} 0.5n 0.5n {duty*50n - 0.5n} 50n)
rpul  pulse_src pulse 1k
vrst  rst_src   0 pwl(0 0 200n 0 200.5n {vdd})
rrst  rst_src   rst_n 1k
vcnv  cnv_src   0 {vdd}
rcnv  cnv_src   convert 1k
vpd   pd_src    0 pwl(0 {vdd} 300n {vdd} 300.5n 0)
rpd   pd_src    pd 1k

* IP
XIP vdda vddd 0 iref_pin clk pulse rst_n pd convert
+   code7 code6 code5 code4 code3 code2 code1 code0 valid overflow busy pwdc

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
clb busy 0 20f

* Gear integration stopped this run with a time step too small at clock
* edges in wake-up, at 1.15, 2.00 or 2.05 us depending on the solver
* options. Trapezoidal integration passed those edges but stops at 3.15 us.
.option method=trap

* Only the measured nodes are kept, because the whole netlist would hold
* gigabytes over one conversion.
.save v(valid) v(busy) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) i(vdda) i(vddd)
.tran 0.5n {tstop}
.csparam vdd={vdd}

.control
run
.endc
.include measure_power.inc
* Batch mode would run the analysis again after the control blocks.
.control
quit
.endc
.end
