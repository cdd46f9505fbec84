* ==============================================================================
* pwdc_core.sp : PWDC8 analog blocks, logic supply switch and drivers
* ==============================================================================
.subckt pwdc_core VDDA VDDD VDDD_SW VSS IREF PULSE PD
+ logic_window logic_deint logic_strobe logic_phi_a logic_phi_b logic_reset logic_az logic_decision

* ------------------------------------------------------------------------------
* Logic supply switch
* ------------------------------------------------------------------------------
* Two minimum-length headers in series leak about a third of one at fast_hot.
* The decoupling, not the header, sets the dip at each clock edge, because the
* edge takes its charge in well under a nanosecond. MIM is used because it
* leaks nothing and sits above the logic. A thin-oxide MOS decap of the same
* value would draw about 0.5 uA of gate current at typical.
XMH1 VDDD_MID HEADER_G VDDD    VDDD sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.7p as=1.7p pd=12u ps=12u $ 10u stacked leaks 36 nA at fast_hot
XMH2 VDDD_SW  HEADER_G VDDD_MID VDDD sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.7p as=1.7p pd=12u ps=12u $ stacked with XMH1, the decap covers clock-edge peaks
XCD1 VDDD_SW VSS cap_cmim w=57u l=57u                                                         $ 4.9 pF
XCD2 VDDD_SW VSS cap_cmim w=82u l=82u                                                         $ 10.1 pF, so 15 pF in all

* Header gate driver
* The gate falls through a starved device, so the switched supply rises in
* about 30 ns on PD release (10 to 90 % with 15 pF, about 0.5 mA on average).
* Driven straight from PD, the header drew more than 0.9 mA from VDDD, and the
* latches powering up together stopped the chip run with a time step too small.
XMS1 PD_INV   PD       VDDD     VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMS2 PD_INV   PD       VSS      VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS3 HEADER_G PD_INV   VDDD     VDDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ header off within a nanosecond
XMS4 HEADER_G PD_INV   VSS      VSS  sg13_lv_nmos w=0.15u l=8u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ starved, about 1 uA

* ------------------------------------------------------------------------------
* Control drivers on the switched logic supply
* ------------------------------------------------------------------------------
* ngspice folds case, so logic-side nets carry the prefix logic_.
XDW  WINDOW         logic_window   VDDD_SW VSS sg13g2_buf_1
XDD  DEINT          logic_deint    VDDD_SW VSS sg13g2_buf_1
XDS  STROBE         logic_strobe   VDDD_SW VSS sg13g2_buf_1
XDAB PHI_A_B        logic_phi_a    VDDD_SW VSS sg13g2_inv_1
XDA  PHI_A          PHI_A_B        VDDD_SW VSS sg13g2_inv_1
XDBB PHI_B_B        logic_phi_b    VDDD_SW VSS sg13g2_inv_1
XDB  PHI_B          PHI_B_B        VDDD_SW VSS sg13g2_inv_1
XDRB RESET_B        logic_reset    VDDD_SW VSS sg13g2_inv_1
XDR  RESET          RESET_B        VDDD_SW VSS sg13g2_inv_1
XDZB AZ_B           logic_az       VDDD_SW VSS sg13g2_inv_1
XDZ  AZ             AZ_B           VDDD_SW VSS sg13g2_inv_1
XDC  logic_decision DECISION       VDDD_SW VSS sg13g2_buf_1

* ------------------------------------------------------------------------------
* Analog blocks
* ------------------------------------------------------------------------------
XBIAS VDDA VSS IREF PD IB_STEER IB_DRV IB_AMP IB_CMP IB_VCM bias_mirror
XVCM  VDDA VSS VCM IB_VCM PD vcm_buffer
XSINK VDDA VSS TAIL DUMP VCM IB_STEER PD steering_cell
XDRV  VDDA VSS PULSE WINDOW DEINT STEER STEER_B VCM IB_DRV PD steering_driver
XINT  VDDA VSS S OUT CAP_P CAP_N DUMP TAIL VCM STEER STEER_B PHI_A PHI_A_B PHI_B PHI_B_B
+     RESET RESET_B IB_AMP PD integrator_core
XCMP  VDDA VSS CAP_N CAP_P AZ AZ_B STROBE DECISION IB_CMP PD comparator
.ends pwdc_core
