# ==============================================================================
# sta_corner.tcl : routed-logic timing at one corner
# ==============================================================================
foreach name {FLOW_RESULTS FLOW_CORNER FLOW_LIB FLOW_SDC FLOW_RCX_RULES FLOW_RC_FACTOR FLOW_REPORT} {
  if { ![info exists ::env($name)] } {
    puts stderr "Error: $name is not set"
    exit 1
  }
}
set results $::env(FLOW_RESULTS)
set corner  $::env(FLOW_CORNER)
set factor  $::env(FLOW_RC_FACTOR)

# ------------------------------------------------------------------------------
# Design and constraints
# ------------------------------------------------------------------------------
read_db      $results/6_final.odb
read_liberty $::env(FLOW_LIB)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Set again here, so the figures never depend on what the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------
# The flow's extraction rules are nominal. Resistance and capacitance are
# scaled towards the corner's end of the RC spread.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
set spef [file rootname $::env(FLOW_REPORT)].spef
write_spef $spef
read_spef  $spef

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
set report [open $::env(FLOW_REPORT) w]
puts $report "corner $corner"
puts $report "rc_factor $factor"
close $report

set commands {
  {check_setup -verbose}
  {report_worst_slack -max -digits 4}
  {report_worst_slack -min -digits 4}
  {report_checks -path_delay max -format end -group_path_count 10000 -endpoint_path_count 1 -digits 4}
  {report_checks -path_delay min -format end -group_path_count 10000 -endpoint_path_count 1 -digits 4}
  {report_checks -path_delay max -format full_clock_expanded -digits 4}
  {report_checks -path_delay min -format full_clock_expanded -digits 4}
}
foreach command $commands {
  tee -append -file $::env(FLOW_REPORT) $command
}
