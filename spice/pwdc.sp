* ==============================================================================
* pwdc.sp : PWDC8 top level with the synthesised logic
* ==============================================================================
* pwdc_logic comes from the synthesised netlist (make synth).
.subckt pwdc VDDA VDDD VSS IREF CLK PULSE RST_N PD CONVERT RATE1 RATE0
+ CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID OVERFLOW BUSY WAITING
XCORE  VDDA VDDD VDDD_SW VSS IREF PULSE PD
+      logic_window logic_deint logic_strobe logic_phi_a logic_phi_b logic_reset logic_az logic_decision pwdc_core
XLOGIC CLK PD RST_N CONVERT logic_decision RATE0 RATE1 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7
+      VALID OVERFLOW BUSY WAITING logic_window logic_deint logic_strobe logic_phi_a logic_phi_b logic_reset logic_az
+      VDDD_SW VDDD VSS pwdc_logic
.ends pwdc
