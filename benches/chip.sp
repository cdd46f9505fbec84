* PWDC8 chip: every block on transistors, logic from the synthesised netlist
* ==============================================================================
* chip.sp : one whole conversion at 6.25 % duty, logic as transistors
* ==============================================================================
.include ../spice/pwdc_core.sp
.include ../spice/pwdc.sp
.include ../build/synth/pwdc_logic.sp
.include measure_code.inc

.param duty=0.0625
.param phase=13.7n
.param pd_release=300n
.param tstop='(300 + 256*duty)*100n'

* The IP starts in power-down and converts after PD falls at 300 ns.
.include chip_sources.inc

* Gear integration stopped this run with a time step too small at clock
* edges in wake-up, at 1.15, 2.00 or 2.05 us depending on the solver
* options. Trapezoidal integration passes those edges, and with the buffered
* clock and the 15 pF rail it reached 30.30 us, the strobe edge just before
* VALID, where it stopped with a time step too small.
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
