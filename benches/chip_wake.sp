* PWDC8 chip wake-up: every block and the logic on transistors
* ==============================================================================
* chip_wake.sp : PD release through Wake into Reset
* ==============================================================================
.include ../spice/pwdc_core.sp
.include ../spice/pwdc.sp
.include ../build/synth/pwdc_logic.sp

.param duty=0.0625
.param phase=13.7n
.param pd_release=300n
* BUSY rises 2.45 us into the run, and the rows need nothing after it.
.param tstop=2.6u

* The starting state of the logic comes as .ic cards from chip_wake.py.
.include chip_sources.inc

* As in chip.sp, gear integration stops at clock edges in wake-up.
.option method=trap

.save v(clk) v(pd) v(busy) v(valid) v(overflow) v(waiting) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)
+ v(xip.vddd_sw) v(xip.xlogic.run) v(xip.logic_window) v(xip.logic_deint) v(xip.logic_strobe) v(xip.logic_phi_a)
+ v(xip.logic_phi_b) v(xip.logic_reset) v(xip.logic_az)
.tran 0.5n {tstop}

.control
run
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(clk) v(pd) v(busy) v(valid) v(overflow) v(waiting) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(xip.vddd_sw) v(xip.xlogic.run) v(xip.logic_window) v(xip.logic_deint) v(xip.logic_strobe) v(xip.logic_phi_a) v(xip.logic_phi_b) v(xip.logic_reset) v(xip.logic_az)
quit
.endc
.end
