* ==============================================================================
* pwdc_core.sp : PWDC8 analog blocks, logic supply switch and drivers
* ==============================================================================
.subckt pwdc_core VDDA VDDD VDDD_SW VSS IREF PULSE PD
+ window deint strobe phi_a phi_b reset_switch auto_zero decision

* ------------------------------------------------------------------------------
* Logic supply switch
* ------------------------------------------------------------------------------
* Two minimum-length headers in series leak about a third of one at fast_hot.
XMH1 VDDD_MID PD VDDD    VDDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.4p as=3.4p pd=24u ps=24u $ 20u keeps the drop under 50 mV at 1 mA peaks
XMH2 VDDD_SW  PD VDDD_MID VDDD sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.4p as=3.4p pd=24u ps=24u $ stacked with XMH1 for leakage
XCD  VDDD_SW VSS cap_cmim w=30u l=30u                                                         $ 1.4 pF local decoupling for clock edges

* ------------------------------------------------------------------------------
* Control drivers on the switched logic supply
* ------------------------------------------------------------------------------
XDW  WINDOW  window       VDDD_SW VSS sg13g2_buf_1
XDD  DEINT   deint        VDDD_SW VSS sg13g2_buf_1
XDS  STROBE  strobe       VDDD_SW VSS sg13g2_buf_1
XDA  PHI_A   phi_a_b      VDDD_SW VSS sg13g2_inv_1
XDAB phi_a_b phi_a        VDDD_SW VSS sg13g2_inv_1
XDB  PHI_B   phi_b_b      VDDD_SW VSS sg13g2_inv_1
XDBB phi_b_b phi_b        VDDD_SW VSS sg13g2_inv_1
XDR  RESET   reset_b      VDDD_SW VSS sg13g2_inv_1
XDRB reset_b reset_switch VDDD_SW VSS sg13g2_inv_1
XDZ  AZ      az_b         VDDD_SW VSS sg13g2_inv_1
XDZB az_b    auto_zero    VDDD_SW VSS sg13g2_inv_1
XDC  decision DECISION    VDDD_SW VSS sg13g2_buf_1

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------
XBIAS VDDA VSS IREF PD IB_STEER IB_DRV IB_AMP IB_CMP IB_VCM bias_mirror
XVCM  VDDA VSS VCM IB_VCM PD vcm_buffer
XSINK VDDA VSS TAIL DUMP VCM IB_STEER PD steering_cell
XDRV  VDDA VSS PULSE WINDOW DEINT STEER STEER_B VCM IB_DRV PD steering_driver
XINT  VDDA VSS S OUT CAP_P CAP_N DUMP TAIL VCM STEER STEER_B PHI_A phi_a_b PHI_B phi_b_b
+     RESET reset_b IB_AMP PD integrator_core
XCMP  VDDA VSS CAP_N CAP_P AZ az_b STROBE DECISION IB_CMP PD comparator
.ends pwdc_core
