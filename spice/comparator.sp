* ==============================================================================
* comparator.sp : auto-zeroed preamplifier and StrongARM comparator
* ==============================================================================
.subckt comparator VDDA VSS INP INN AZ AZ_B STROBE DECISION IB PD

* ------------------------------------------------------------------------------
* Bias and power-down
* ------------------------------------------------------------------------------
XMP1  PD_B       PD         VDDA       VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP2  PD_B       PD         VSS        VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMB1  IB         IB         VSS        VSS  sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ diode at gm/ID 18, L 1u
XMB2  TAIL       IB         TAIL_SW    VSS  sg13_lv_nmos w=15u l=1u ng=15 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ 15 uA in fifteen fingers of the diode
XMB3  TAIL_SW    PD_B       VSS        VSS  sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ about 10 mV at 15 uA

* ------------------------------------------------------------------------------
* Auto-zero capacitors
* ------------------------------------------------------------------------------
XC1   INP        GP         cap_cmim w=25.8e-6 l=25.8e-6 $ 1 pF for kT/C and gate-leakage droop
XC2   INN        GN         cap_cmim w=25.8e-6 l=25.8e-6 $ 1 pF for kT/C and gate-leakage droop

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
XM1   ON         GP         TAIL       VSS  sg13_lv_nmos w=2.31u l=0.5u ng=1 ad=0.7854p as=0.7854p pd=5.3u ps=5.3u $ gm/ID 15 at 7.5 uA, small gate area for leakage
XM2   OP         GN         TAIL       VSS  sg13_lv_nmos w=2.31u l=0.5u ng=1 ad=0.7854p as=0.7854p pd=5.3u ps=5.3u $ gm/ID 15 at 7.5 uA, small gate area for leakage
XM3   ON         ON         VDDA       VDDA sg13_lv_pmos w=4.53u l=0.5u ng=1 ad=1.54p as=1.54p pd=9.74u ps=9.74u $ gm/ID 15 diode, 4.05 uA
XM4   OP         OP         VDDA       VDDA sg13_lv_pmos w=4.53u l=0.5u ng=1 ad=1.54p as=1.54p pd=9.74u ps=9.74u $ gm/ID 15 diode, 4.05 uA
XM5   ON         OP         VDDA       VDDA sg13_lv_pmos w=3.85u l=0.5u ng=1 ad=1.309p as=1.309p pd=8.38u ps=8.38u $ 0.85 of the diode raises the gain to about 10
XM6   OP         ON         VDDA       VDDA sg13_lv_pmos w=3.85u l=0.5u ng=1 ad=1.309p as=1.309p pd=8.38u ps=8.38u $ 0.85 of the diode raises the gain to about 10

* ------------------------------------------------------------------------------
* Auto-zero switches
* ------------------------------------------------------------------------------
* NMOS alone and no dummies. The gates swing above VDDA after auto-zero, where
* a PMOS switch would conduct into its well, and the gate current of a dummy
* on the held node costs more droop than its injection saves. Injection is
* common mode because the two sides match.
XM7   ON         AZ         GP         VSS  sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width for least overlap leakage
XM9   OP         AZ         GN         VSS  sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width for least overlap leakage

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
XML1  LATCH_TAIL STROBE     LATCH_FOOT VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XML2  LATCH_FOOT PD_B       VSS        VSS  sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XML3  DA         OP         LATCH_TAIL VSS  sg13_lv_nmos w=3.9u l=0.5u ng=1 ad=1.326p as=1.326p pd=8.48u ps=8.48u $ 2.8 mV sigma, divided by the preamp gain
XML4  DB         ON         LATCH_TAIL VSS  sg13_lv_nmos w=3.9u l=0.5u ng=1 ad=1.326p as=1.326p pd=8.48u ps=8.48u $ 2.8 mV sigma, divided by the preamp gain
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
Cw_xa   XA         VSS 2f
Cw_xb   XB         VSS 2f

.ends comparator
