# ==============================================================================
# synth.tcl : Yosys synthesis of the PWDC8 logic onto sg13g2 cells
# ==============================================================================
# The always-on part and the switched sequencer are synthesised apart,
# because the top level gives them different supplies.
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/synth

foreach top {pwdc_sequencer pwdc_always_on} {
  design -reset
  read_liberty -lib $liberty
  read_slang rtl/pwdc_control.sv --top $top
  hierarchy -check -top $top

  synth -top $top -nofsm
  dfflibmap -liberty $liberty
  abc -liberty $liberty
  opt_clean -purge
  hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  splitnets -ports
  opt_clean -purge
  stat -liberty $liberty
  check -assert
  write_json $out/$top.json
  write_verilog -noattr $out/$top.v
}
