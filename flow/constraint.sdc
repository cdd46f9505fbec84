# ==============================================================================
# constraint.sdc : timing constraints of the PWDC8 logic
# ==============================================================================
current_design pwdc_control

set clk_period 100.0

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# PD, RST_N and CONVERT are asynchronous. The release synchroniser and the
# CONVERT synchroniser take them, so only a bound on their wire delay is kept.
set async_inputs [get_ports {pd rst_n convert}]
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# The comparator is strobed on the falling edge and its decision is read on
# the next rising edge.
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports decision]
set_input_delay -clock clk -clock_fall -min 0.0  [get_ports decision]

# Any other input comes from registers on CLK.
set clocked_inputs {}
foreach port [all_inputs -no_clocks] {
  if { [lsearch -exact {pd rst_n convert decision} [get_name $port]] < 0 } {
    lappend clocked_inputs $port
  }
}
if { [llength $clocked_inputs] > 0 } {
  set_input_delay -clock clk -max 20.0 $clocked_inputs
  set_input_delay -clock clk -min 0.0  $clocked_inputs
}

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
set_output_delay -clock clk -max 20.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]
