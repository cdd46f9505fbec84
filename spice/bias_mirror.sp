* ==============================================================================
* bias_mirror.sp : cascoded 1 uA bias distribution
* ==============================================================================
* IB_STEER, IB_DRV, IB_AMP, IB_CMP and IB_VCM are open in power-down and fall
* to VSS through the receiving diodes. IREF is sunk in every mode.
.subckt bias_mirror VDDA VSS IREF PD IB_STEER IB_DRV IB_AMP IB_CMP IB_VCM

* ------------------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------------------
XM30 PDB    PD     VDDA   VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM31 PDB    PD     VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Reference diode on IREF
* ------------------------------------------------------------------------------
* The 160 mV across XR1 sets the bottom devices' VDS, so every NMOS copy
* sees the reference's own drain voltage and no separate cascode bias is needed.
XR1  IREF   NG     VSS   rhigh w=0.5e-6 l=54.1e-6                                                       $ 160 kohm
XM2  NG     IREF   NC     VSS   sg13_lv_nmos w=2.1u l=1u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u $ gm/ID 22 cascode
XM1  NC     NG     VSS    VSS   sg13_lv_nmos w=2.74u l=2u ng=1 ad=0.9316p as=0.9316p pd=6.16u ps=6.16u    $ gm/ID 20, L 2u for matching

* ------------------------------------------------------------------------------
* PMOS reference branch
* ------------------------------------------------------------------------------
XM3  NL1    NG     VSS    VSS   sg13_lv_nmos w=2.74u l=2u ng=1 ad=0.9316p as=0.9316p pd=6.16u ps=6.16u    $ copy of XM1
XM4  NL1    PDB    NL2    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ power-down switch
XM5  PC     IREF   NL2    VSS   sg13_lv_nmos w=2.1u l=1u ng=1 ad=0.714p as=0.714p pd=4.88u ps=4.88u $ copy of XM2
XR2  PG     PC     VSS   rhigh w=0.5e-6 l=54.1e-6                                                       $ 160 kohm, PMOS VSD
XM6  PK     PG     VDDA   VDDA  sg13_lv_pmos w=1.17u l=1u ng=1 ad=0.3978p as=0.3978p pd=3.02u ps=3.02u    $ gm/ID 12, L 1u keeps PG light
XM7  PG     PC     PK     VDDA  sg13_lv_pmos w=3.63u l=1u ng=1 ad=1.2342p as=1.2342p pd=7.94u ps=7.94u $ gm/ID 18 cascode
* In power-down the mirror gates would float between channels that barely
* conduct at -40 C, and the operating point failed at slow_cold. XM8 ties
* them to VDDA there.
XM8  PG     PDB    VDDA   VDDA  sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u    $ minimum, off in operation
Cw_pg PG    VSS    10f                                                                                  $ wire estimate
Cw_pc PC    VSS    10f                                                                                  $ wire estimate

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* The switch sits between source device and cascode, where its source is near
* VDDA and its drop only eats cascode margin.
XM10 OA1    PG     VDDA   VDDA  sg13_lv_pmos w=1.17u l=1u ng=1 ad=0.3978p as=0.3978p pd=3.02u ps=3.02u    $ copy of XM6
XM11 OB1    PD     OA1    VDDA  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ power-down switch
XM12 IB_STEER PC   OB1    VDDA  sg13_lv_pmos w=3.63u l=1u ng=1 ad=1.2342p as=1.2342p pd=7.94u ps=7.94u $ copy of XM7

XM13 OA2    PG     VDDA   VDDA  sg13_lv_pmos w=1.17u l=1u ng=1 ad=0.3978p as=0.3978p pd=3.02u ps=3.02u    $ copy of XM6
XM14 OB2    PD     OA2    VDDA  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ power-down switch
XM15 IB_DRV PC     OB2    VDDA  sg13_lv_pmos w=3.63u l=1u ng=1 ad=1.2342p as=1.2342p pd=7.94u ps=7.94u $ copy of XM7

XM16 OA3    PG     VDDA   VDDA  sg13_lv_pmos w=1.17u l=1u ng=1 ad=0.3978p as=0.3978p pd=3.02u ps=3.02u    $ copy of XM6
XM17 OB3    PD     OA3    VDDA  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ power-down switch
XM18 IB_AMP PC     OB3    VDDA  sg13_lv_pmos w=3.63u l=1u ng=1 ad=1.2342p as=1.2342p pd=7.94u ps=7.94u $ copy of XM7

XM19 OA4    PG     VDDA   VDDA  sg13_lv_pmos w=1.17u l=1u ng=1 ad=0.3978p as=0.3978p pd=3.02u ps=3.02u    $ copy of XM6
XM20 OB4    PD     OA4    VDDA  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ power-down switch
XM21 IB_CMP PC     OB4    VDDA  sg13_lv_pmos w=3.63u l=1u ng=1 ad=1.2342p as=1.2342p pd=7.94u ps=7.94u $ copy of XM7

XM22 OA5    PG     VDDA   VDDA  sg13_lv_pmos w=1.17u l=1u ng=1 ad=0.3978p as=0.3978p pd=3.02u ps=3.02u    $ copy of XM6
XM23 OB5    PD     OA5    VDDA  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ power-down switch
XM24 IB_VCM PC     OB5    VDDA  sg13_lv_pmos w=3.63u l=1u ng=1 ad=1.2342p as=1.2342p pd=7.94u ps=7.94u $ copy of XM7
.ends bias_mirror
