* ==============================================================================
* comparator.sp : two-stage offset-stored preamplifier and StrongARM latch
* ==============================================================================
.subckt comparator VDDA VSS INP INN AZ AZ_B STROBE DECISION IB PD

* ------------------------------------------------------------------------------
* Bias and power-down
* ------------------------------------------------------------------------------
XMP1  PD_B       PD         VDDA       VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP2  PD_B       PD         VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMB1  IB         IB         VSS        VSS  sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ diode at gm/ID 18, L 1u
XMB2  TAIL       IB         TAIL_SW    VSS  sg13_lv_nmos w=15u l=1u ng=15 ad=5.1p as=5.1p pd=30.68u ps=30.68u  $ 15 uA in fifteen fingers of the diode
XMB4  TAIL2      IB         TAIL_SW    VSS  sg13_lv_nmos w=5u l=1u ng=5 ad=1.7p as=1.7p pd=10.68u ps=10.68u    $ 5 uA in five fingers of the diode
XMB3  TAIL_SW    PD_B       VSS        VSS  sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ about 10 mV at 20 uA

* ------------------------------------------------------------------------------
* Auto-zero gate
* ------------------------------------------------------------------------------
* The auto-zero switches also close in power-down, so every held node is tied
* to VB, which the open string leaves at VDDA. The held nodes then start each
* wake-up from a threshold below VDDA, whatever the run before left on them.
XMZ1  AZ_NOR1    AZ         VDDA       VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMZ2  AZ_NOR     PD         AZ_NOR1    VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMZ3  AZ_NOR     AZ         VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMZ4  AZ_NOR     PD         VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMZ5  AZ_HOLD    AZ_NOR     VDDA       VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMZ6  AZ_HOLD    AZ_NOR     VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Held-gate level
* ------------------------------------------------------------------------------
* Every held gate is set to VB during auto-zero. XMB6 copies an input device
* over the tail's VDS, so VB stays between 0.62 and 0.65 V at every corner.
* That is high enough for the tails at slow_cold and keeps the drains above a
* lifted gate at fast_hot. The string runs at ten times the current that the
* level alone needs, because it must recharge the 14 pF of held nodes within
* Wake after the plates fall at PD release.
XR1   VDDA       VB         VSS        rhigh w=0.5e-6 l=13.5e-6                                                  $ 40 kohm, 14 uA at typical
XMB6  VB         VB         VB_S       VSS  sg13_lv_nmos w=10u l=0.25u ng=10 ad=3.4p as=3.4p pd=26.8u ps=26.8u
XR2   VB_S       VB_SW      VSS        rhigh w=0.5e-6 l=6.1e-6                                                   $ 18 kohm
XMB5  VB_SW      PD_B       VSS        VSS  sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u   $ power-down switch, 43 nA off at fast_hot

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* Both stages store their offsets at their outputs: during auto-zero every
* held gate sits at VB, and each stage's amplified offset is kept on the
* coupling capacitors of the next. The plates lift one held gate by up to the
* full scale, and the input device then carries the whole tail. Its gate
* current, and that of the off device with its drain near VDDA, set the droop,
* so the input devices are short and narrow and the held capacitors large.
XC1   INP        GP         cap_cmim w=44.7e-6 l=44.7e-6                                                      $ 3 pF, droop 0.07 mV at fast_hot
XC2   INN        GN         cap_cmim w=44.7e-6 l=44.7e-6                                                      $ 3 pF, droop 0.07 mV at fast_hot
XM1   ON         GP         TAIL       VSS  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ 3.75 uA/um, a third of the gate current of 2.3u x 0.5u
XM2   OP         GN         TAIL       VSS  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ 3.75 uA/um, a third of the gate current of 2.3u x 0.5u
XR6   VDDA       ON         VSS        rhigh w=0.5e-6 l=13.5e-6                                                  $ 40 kohm, 0.3 V at 7.5 uA
XR7   VDDA       OP         VSS        rhigh w=0.5e-6 l=13.5e-6                                                  $ 40 kohm, 0.3 V at 7.5 uA

* NMOS alone: the junction and channel of a PMOS half leaked 20 pA into the
* held gate at fast_hot. Injection is common mode because the sides match.
* The switch's drain edge tunnels into its grounded gate, and more so on the
* lifted side, so the input switches stay narrow. Longer devices have the
* lower threshold in this kit.
XM7   GP         AZ_HOLD    VB         VSS  sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ 1 pA of edge current at fast_hot
XM9   GN         AZ_HOLD    VB         VSS  sg13_lv_nmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ 1 pA of edge current at fast_hot

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
XC3   ON         G2N        cap_cmim w=36.5e-6 l=36.5e-6                                                      $ 2 pF, its droop is divided by the first gain
XC4   OP         G2P        cap_cmim w=36.5e-6 l=36.5e-6                                                      $ 2 pF, its droop is divided by the first gain
XM11  LP         G2N        TAIL2      VSS  sg13_lv_nmos w=0.67u l=0.13u ng=1 ad=0.2278p as=0.2278p pd=2.02u ps=2.02u $ 3.75 uA/um
XM12  LN         G2P        TAIL2      VSS  sg13_lv_nmos w=0.67u l=0.13u ng=1 ad=0.2278p as=0.2278p pd=2.02u ps=2.02u $ 3.75 uA/um
XR8   VDDA       LP         VSS        rhigh w=0.5e-6 l=40.6e-6                                                  $ 120 kohm, 0.3 V at 2.5 uA
XR9   VDDA       LN         VSS        rhigh w=0.5e-6 l=40.6e-6                                                  $ 120 kohm, 0.3 V at 2.5 uA
XM17  G2N        AZ_HOLD    VB         VSS  sg13_lv_nmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ its edge current is divided by the first gain
XM19  G2P        AZ_HOLD    VB         VSS  sg13_lv_nmos w=0.6u l=1u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u   $ its edge current is divided by the first gain

* The output capacitors bound the noise bandwidth, so the preamplifier delay
* reaches 4.4 ns at slow_cold against its 5 ns budget.
XC7   LP         VSS        cap_cmim w=3.1e-6 l=3.1e-6                                                        $ 15 fF
XC8   LN         VSS        cap_cmim w=3.1e-6 l=3.1e-6                                                        $ 15 fF

* ------------------------------------------------------------------------------
* Latch inputs
* ------------------------------------------------------------------------------
XC5   LP         KP         cap_cmim w=36.5e-6 l=36.5e-6                                                      $ 2 pF, its droop is divided by both gains
XC6   LN         KN         cap_cmim w=36.5e-6 l=36.5e-6                                                      $ 2 pF, its droop is divided by both gains
XM21  KP         AZ_HOLD    VB         VSS  sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ its edge current is divided by both gains
XM23  KN         AZ_HOLD    VB         VSS  sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u     $ its edge current is divided by both gains

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
XML1  LATCH_TAIL STROBE     LATCH_FOOT VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XML2  LATCH_FOOT PD_B       VSS        VSS  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XML3  DA         KP         LATCH_TAIL VSS  sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2.8 mV sigma, and half the gate edge of 3.9u x 0.5u
XML4  DB         KN         LATCH_TAIL VSS  sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2.8 mV sigma, and half the gate edge of 3.9u x 0.5u
XML5  XA         XB         DA         VSS  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XML6  XB         XA         DB         VSS  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XML7  XA         XB         VDDA       VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XML8  XB         XA         VDDA       VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XML9  XA         STROBE     VDDA       VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XML10 XB         STROBE     VDDA       VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XML11 DA         STROBE     VDDA       VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XML12 DB         STROBE     VDDA       VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ------------------------------------------------------------------------------
* Set-reset latch and output
* ------------------------------------------------------------------------------
* Inverters give the latch outputs a load that does not depend on the stored
* state. Driving the set-reset gates directly left a state-dependent offset of
* about 4 mV at the latch input.
XMI1  XA_B       XA         VDDA       VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMI2  XA_B       XA         VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMI3  XB_B       XB         VDDA       VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMI4  XB_B       XB         VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Q is cleared during auto-zero and power-down so the latch never starts half set
XMS1  NOR_Q1     XB_B       VDDA       VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMS5  NOR_Q2     QB         NOR_Q1     VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMS11 NOR_Q3     PD         NOR_Q2     VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMS9  Q          AZ         NOR_Q3     VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMS2  Q          XB_B       VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS7  Q          QB         VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS10 Q          AZ         VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS12 Q          PD         VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS3  NOR_QB     XA_B       VDDA       VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMS6  QB         Q          NOR_QB     VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMS4  QB         XA_B       VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMS8  QB         Q          VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* DECISION is held low in power-down
XMO1  NOR_OUT    PD         VDDA       VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMO2  DECISION   QB         NOR_OUT    VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMO3  DECISION   QB         VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMO4  DECISION   PD         VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
Cw_gp   GP         VSS 5f
Cw_gn   GN         VSS 5f
Cw_op   OP         VSS 3f
Cw_on   ON         VSS 3f
Cw_g2p  G2P        VSS 3f
Cw_g2n  G2N        VSS 3f
Cw_lp   LP         VSS 3f
Cw_ln   LN         VSS 3f
Cw_kp   KP         VSS 3f
Cw_kn   KN         VSS 3f
Cw_xa   XA         VSS 2f
Cw_xb   XB         VSS 2f

.ends comparator
