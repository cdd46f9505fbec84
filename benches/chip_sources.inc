* ==============================================================================
* chip_sources.inc : supplies, inputs and pin loads of the whole IP
* ==============================================================================
* Needs the parameters vdd, duty, phase and pd_release.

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
rrt1  rate1     0 1k
rrt0  rate0     0 1k
vpd   pd_src    0 pwl(0 {vdd} {pd_release} {vdd} {pd_release + 0.5n} 0)
rpd   pd_src    pd 1k

* IP
XIP vdda vddd 0 iref_pin clk pulse rst_n pd convert rate1 rate0
+   code7 code6 code5 code4 code3 code2 code1 code0 valid overflow busy waiting pwdc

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
clo overflow 0 20f
clb busy 0 20f
clw waiting 0 20f
