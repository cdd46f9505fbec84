* PWDC8 logic alone as transistors, from PD release into Integrate
* ==============================================================================
* chip_logic.sp : supply current of the logic on its two rails
* ==============================================================================
.include ../build/synth/pwdc_logic.sp

.param pd_release=300n
.param window_start=1.3u
.param window_stop=3.3u
.param tstop=3.3u

* supplies
* The switched rail follows the header's rise of about 15 ns after PD falls.
* The drivers have their own source, because the chip run counts them.
vddd   vddd    0 {vdd}
vsw    vddd_sw 0 pwl(0 0 {pd_release} 0 {pd_release + 15n} {vdd})
vdrive vdrive  0 {vdd}

* inputs as in the chip run
vclk  clk_src   0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk  clk_src   clk 1k
vrst  rst_src   0 pwl(0 0 200n 0 200.5n {vdd})
rrst  rst_src   rst_n 1k
vcnv  cnv_src   0 {vdd}
rcnv  cnv_src   convert 1k
rrt1  rate1     0 1k
rrt0  rate0     0 1k
vpd   pd_src    0 pwl(0 {vdd} {pd_release} {vdd} {pd_release + 0.5n} 0)
rpd   pd_src    pd 1k
vdec  dec_src   0 {vdd}
rdec  dec_src   decision 1k

* logic
XLOGIC clk pd rst_n convert decision rate0 rate1 code0 code1 code2 code3 code4 code5 code6 code7
+      valid overflow busy waiting window deint strobe phi_a phi_b reset_switch auto_zero
+      vddd_sw vddd 0 pwdc_logic

* loads: the control drivers of pwdc_core and the pins
XDW  window_out  window       vdrive 0 sg13g2_buf_1
XDD  deint_out   deint        vdrive 0 sg13g2_buf_1
XDS  strobe_out  strobe       vdrive 0 sg13g2_buf_1
XDA  phi_a_out   phi_a        vdrive 0 sg13g2_inv_1
XDB  phi_b_out   phi_b        vdrive 0 sg13g2_inv_1
XDR  reset_out   reset_switch vdrive 0 sg13g2_inv_1
XDZ  az_out      auto_zero    vdrive 0 sg13g2_inv_1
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

* Twenty whole clock cycles of late Wake, Reset and early Integrate, where
* the counter toggles as it does through a conversion.
.meas tran t_busy when v(busy)='vdd/2' rise=1
.meas tran t_window when v(window)='vdd/2' rise=1
.meas tran isw_avg avg i(vsw)  from={window_start} to={window_stop}
.meas tran ion_avg avg i(vddd) from={window_start} to={window_stop}
.meas tran logic_power_uw param='-(isw_avg + ion_avg)*vdd*1e6'

* Gear integration stopped this run with a time step too small at the clock
* edge at 3.25 us, with ideal supplies. Trapezoidal integration is used, as
* in chip.sp.
.option method=trap

.save v(busy) v(window) i(vsw) i(vddd)
.tran 0.5n {tstop}
.end
