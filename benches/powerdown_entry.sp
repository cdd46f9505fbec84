* PWDC8 power-down entry in Integrate, control RTL in d_cosim
* ==============================================================================
* powerdown_entry.sp : supply current and held controls after PD mid-Integrate
* ==============================================================================
.include ../spice/pwdc_core.sp

* PD falls at 0.2 us, so WINDOW rises at 2.75 us (two synchroniser edges, 20
* of Wake and 4 of Reset) and would fall at 28.35 us. PD rises again 3.225 us
* after WINDOW, 25 ns past the clock edge that ends cycle 32 of Integrate. An
* entry halfway through Integrate cost 10 CPU-minutes a corner.
.param t_release=0.2u
.param t_pd=5.975u
.param t_settle=2u
.param tstop='t_pd + t_settle'

* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vdd}
iref vref iref_pin 1u
ciref iref_pin 0 1p

* clock and 50 % pulse running, CONVERT high
vclk  clk_src   0 pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
rclk  clk_src   clk 1k
vpul  pulse_src 0 pulse(0 {vdd} 13.7n 0.5n 0.5n 24.5n 50n)
rpul  pulse_src pulse 1k
vrst  rst_src   0 {vdd}
rrst  rst_src   rst_n 1k
vcnv  cnv_src   0 {vdd}
rcnv  cnv_src   convert 1k
rrt1  rate1     0 1k
rrt0  rate0     0 1k
vpd   pd_src    0 pwl(0 {vdd} {t_release} {vdd} {t_release + 0.5n} 0 {t_pd} 0 {t_pd + 0.5n} {vdd})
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
adac [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid d_overflow d_busy d_waiting
+     d_window d_deint d_strobe d_phi_a d_phi_b d_reset_switch d_auto_zero]
+    [code7 code6 code5 code4 code3 code2 code1 code0 valid overflow busy waiting
+     window deint strobe phi_a phi_b reset_switch auto_zero] to_analog
.model to_digital adc_bridge(in_low='vdd/2' in_high='vdd/2' rise_delay=50p fall_delay=50p)
.model to_analog  dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pwdc_control.vvp"]

.save i(vdda) v(pd) v(xcore.out) v(xcore.cap_p) v(xcore.cap_n)
+     v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+     v(valid) v(overflow) v(busy) v(waiting)
+     v(window) v(deint) v(strobe) v(phi_a) v(phi_b) v(reset_switch) v(auto_zero)
.tran 1n {tstop}
.csparam vdd={vdd}
.csparam t_pd={t_pd}
.csparam tstop={tstop}

.control
set num_threads=1
run
let half = vdd/2
set failed = 0

* ------------------------------------------------------------------------------
* Entry in Integrate
* ------------------------------------------------------------------------------
* Without WINDOW and BUSY high just before PD the run shows no entry from
* Integrate, so it fails.
let t_before = t_pd - 10n
let window_before = -1
let busy_before = -1
let t_window = -1
meas tran window_before find v(window) at=$&t_before
meas tran busy_before find v(busy) at=$&t_before
meas tran t_window when v(window)=$&half rise=1
if window_before < half or busy_before < half or t_window < 0
  echo powerdown_entry: WINDOW and BUSY are not high before PD
  set failed = 1
end
let window_rise_us = 1e6 * t_window

* ------------------------------------------------------------------------------
* Settled current
* ------------------------------------------------------------------------------
let idda_ua = -1e6 * i(vdda)
let t_late = tstop - 0.5u
let idda_late = -1e9
meas tran idda_late avg idda_ua from=$&t_late to=$&tstop
if idda_late < -1e8
  echo powerdown_entry: the settled current is not measured
  set failed = 1
end

* ------------------------------------------------------------------------------
* Entry time
* ------------------------------------------------------------------------------
* The current is averaged over 50 ns, one pulse period, because every pulse
* edge still draws a spike. The entry time is the end of the last window
* more than 2 uA away from the settled current.
let window_start = t_pd
let t_inside = t_pd
while window_start < t_late
  let window_end = window_start + 50n
  let window_avg = -1e9
  meas tran window_avg avg idda_ua from=$&window_start to=$&window_end
  if window_avg < -1e8
    echo powerdown_entry: a window average is not measured
    set failed = 1
  end
  if abs(window_avg - idda_late) > 2
    let t_inside = window_end
  end
  let window_start = window_end
end
if t_inside >= t_late
  echo powerdown_entry: the current has not settled before the late window
  set failed = 1
end
let entry_time_us = 1e6 * (t_inside - t_pd)

* ------------------------------------------------------------------------------
* Held outputs
* ------------------------------------------------------------------------------
* Read 100 ns after PD and at the end of the run. PHI_A, RESET_SWITCH and
* AUTO_ZERO stay high, every other output low.
let wrong_outputs = 0
let t_after = t_pd + 100n
let t_read = t_after
repeat 2
  let level = -1e3
  meas tran level find v(phi_a) at=$&t_read
  if level < -1e2
    set failed = 1
  end
  if level < half
    let wrong_outputs = wrong_outputs + 1
  end
  let level = -1e3
  meas tran level find v(reset_switch) at=$&t_read
  if level < -1e2
    set failed = 1
  end
  if level < half
    let wrong_outputs = wrong_outputs + 1
  end
  let level = -1e3
  meas tran level find v(auto_zero) at=$&t_read
  if level < -1e2
    set failed = 1
  end
  if level < half
    let wrong_outputs = wrong_outputs + 1
  end
  foreach node window deint strobe phi_b valid overflow busy waiting code7 code6 code5 code4 code3 code2 code1 code0
    let level = -1e3
    meas tran level find v($node) at=$&t_read
    if level < -1e2
      set failed = 1
    end
    if level > half
      let wrong_outputs = wrong_outputs + 1
    end
  end
  let t_read = tstop - 1n
end

* ------------------------------------------------------------------------------
* Capacitor
* ------------------------------------------------------------------------------
let plate = v(xcore.cap_n) - v(xcore.cap_p)
let plate_end = -1e3
meas tran plate_end find plate at=$&t_read
if plate_end < -1e2
  set failed = 1
end
let plate_pd_mv = 1e3 * abs(plate_end)

* ------------------------------------------------------------------------------
* Figures and waveform
* ------------------------------------------------------------------------------
* A failed measure voids the run.
if $failed > 0
  echo powerdown_entry: a measure failed
  quit 1
end
echo "idda_pd_ua = $&idda_late"
echo "entry_time_us = $&entry_time_us"
echo "wrong_outputs = $&wrong_outputs"
echo "window_rise_us = $&window_rise_us"
echo "plate_pd_mv = $&plate_pd_mv"

let pd_v = v(pd)
let out_v = v(xcore.out)
set wr_singlescale
set wr_vecnames
wrdata powerdown_entry.txt idda_ua pd_v out_v
* Batch mode would run the analysis again after this block.
quit
.endc
.end
