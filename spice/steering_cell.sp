* ==============================================================================
* steering_cell.sp : integration current sink and DUMP clamp
* ==============================================================================
* In power-down DUMP is clamped to VSS and TAIL floats low with the sink open.
.subckt steering_cell VDDA VSS TAIL DUMP VCM IB PD

* ------------------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------------------
XM30 PDB    PD     VDDA   VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM31 PDB    PD     VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Bias head
* ------------------------------------------------------------------------------
* Every copy uses the reference's finger width, because narrow devices shift
* threshold and a plain width ratio would not copy 4/9 of the current.
XR1  IB     NG     VSS   rhigh w=0.5e-6 l=54.1e-6                                                          $ 160 kohm, bottom VDS
XM2  NG     IB     NC     VSS   sg13_lv_nmos w=2.16u l=1u ng=9 ad=0.7344p as=0.7344p pd=10.44u ps=10.44u   $ gm/ID 22 cascode
XM1  NC     NG     VSS    VSS   sg13_lv_nmos w=4.05u l=2u ng=9 ad=1.377p as=1.377p pd=14.22u ps=14.22u     $ gm/ID 22, L 2u for matching

* ------------------------------------------------------------------------------
* Integration current sink
* ------------------------------------------------------------------------------
XM5  TAIL   IB     K5     VSS   sg13_lv_nmos w=0.96u l=1u ng=4 ad=0.3264p as=0.3264p pd=4.64u ps=4.64u     $ 4 fingers of XM2
XM4  K5     PDB    K3     VSS   sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       $ power-down switch
XM3  K3     NG     VSS    VSS   sg13_lv_nmos w=1.8u l=2u ng=4 ad=0.612p as=0.612p pd=6.32u ps=6.32u       $ 4 fingers of XM1, 444 nA

* ------------------------------------------------------------------------------
* PMOS bias
* ------------------------------------------------------------------------------
XM9  PB     PB     VDDA   VDDA  sg13_lv_pmos w=1.6u l=2u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u      $ gm/ID 18, L 2u
XM8  PB     IB     K8     VSS   sg13_lv_nmos w=0.48u l=1u ng=2 ad=0.1632p as=0.1632p pd=2.32u ps=2.32u   $ 2 fingers of XM2
XM7  K8     PDB    K6     VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ power-down switch
XM6  K6     NG     VSS    VSS   sg13_lv_nmos w=0.9u l=2u ng=2 ad=0.306p as=0.306p pd=3.16u ps=3.16u       $ 2 fingers of XM1, 222 nA

* ------------------------------------------------------------------------------
* Clamp reference
* ------------------------------------------------------------------------------
* XM15 is one finger of XM14 at the same current density with its source on
* VCM, so GREF sits one follower VGS above VCM. Its 222 nA flows into VCM.
XM12 K12    PB     VDDA   VDDA  sg13_lv_pmos w=1.6u l=2u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u      $ copy of XM9
XM13 GREF   PD     K12    VDDA  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ power-down switch
XM15 GREF   GREF   VCM    VSS   sg13_lv_nmos w=1.89u l=1u ng=1 ad=0.6426p as=0.6426p pd=4.46u ps=4.46u    $ gm/ID 28, low VGS for GREF headroom

* ------------------------------------------------------------------------------
* Flipped voltage follower
* ------------------------------------------------------------------------------
* XM14's current is held by XM10, so DUMP stays one VGS under GREF while XM16
* supplies the steering device's current. XM18 keeps XM16 on when DUMP is idle.
XM10 K10    PB     VDDA   VDDA  sg13_lv_pmos w=6.4u l=2u ng=4 ad=2.176p as=2.176p pd=13.48u ps=13.48u   $ 4 copies of XM9, 889 nA
XM11 Y      PD     K10    VDDA  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ power-down switch
XM14 Y      GREF   DUMP   VSS   sg13_lv_nmos w=7.56u l=1u ng=4 ad=2.5704p as=2.5704p pd=17.84u ps=17.84u  $ 4 copies of XM15
XM17 K17    PD     VDDA   VDDA  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       $ power-down switch
XM16 DUMP   Y      K17    VDDA  sg13_lv_pmos w=6.23u l=0.5u ng=1 ad=2.1182p as=2.1182p pd=13.14u ps=13.14u $ gm/ID 26 at 667 nA, Y stays 0.1 V over DUMP
XM20 DUMP   IB     K20    VSS   sg13_lv_nmos w=2.4u l=1u ng=10 ad=0.816p as=0.816p pd=11.6u ps=11.6u     $ 10 fingers of XM2
XM19 K20    PDB    K18    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ power-down switch
XM18 K18    NG     VSS    VSS   sg13_lv_nmos w=4.5u l=2u ng=10 ad=1.53p as=1.53p pd=15.8u ps=15.8u       $ 10 fingers of XM1, 1.11 uA
XC1  Y      VDDA   cap_cmim w=8.1e-6 l=8.1e-6                                                              $ 0.1 pF, sets the clamp crossing near 20 MHz
XM21 Y      PDB    VDDA   VDDA  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ power-down clamp
XM22 DUMP   PD     VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ power-down clamp
.ends steering_cell
