* PWDC8 power-down current, clock and pulse running, logic as transistors
* ==============================================================================
* powerdown.sp : supply current with PD held high
* ==============================================================================
* Taken from a transient, because a failed operating point falls back to a
* transient one silently and can leave latches half-way.
.include ../spice/pwdc_core.sp
.include ../spice/pwdc.sp
.include ../build/synth/pwdc_logic.sp

.param duty=0.5
.param phase=13.7n


* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vdd}
iref vref iref_pin 1u
ciref iref_pin 0 1p

* clock and pulse running
vclk  clk_src   0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk  clk_src   clk 1k
vpul  pulse_src 0 pulse(0 {vdd} {phase} 0.5n 0.5n {duty*50n - 0.5n} 50n)
rpul  pulse_src pulse 1k
vrst  rst_src   0 {vdd}
rrst  rst_src   rst_n 1k
vcnv  cnv_src   0 {vdd}
rcnv  cnv_src   convert 1k
rrt1  rate1     0 1k
rrt0  rate0     0 1k
vpd   pd_src    0 {vdd}
rpd   pd_src    pd 1k

* IP
XIP vdda vddd 0 iref_pin clk pulse rst_n pd convert rate1 rate0
+   code7 code6 code5 code4 code3 code2 code1 code0 valid overflow busy waiting pwdc

* Floating islands in power-down made the operating point singular at -40 C.
* A 1 Tohm shunt on every node adds at most a few nA to the supply current.
.option rshunt=1e12
.tran 0.5n 3u
* Two whole clock periods after the switched supply has decayed.
.meas tran idda avg i(vdda) from=2.8u to=3u
.meas tran iddd avg i(vddd) from=2.8u to=3u
.meas tran idd_ua param='-(idda + iddd)*1e6'
.meas tran code_pd_v max v(code0) from=2.8u to=3u
.end
