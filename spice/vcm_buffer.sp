* ==============================================================================
* vcm_buffer.sp : VDDA/2 reference with follower output
* ==============================================================================
* VCM and the follower gate are clamped to VSS in power-down.
.subckt vcm_buffer VDDA VSS VCM IB PD

* ------------------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------------------
XM30 PDB    PD     VDDA   VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM31 PDB    PD     VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Bias head
* ------------------------------------------------------------------------------
XR1  IB     NG     VSS   rhigh w=0.5e-6 l=54.1e-6                                                          $ 160 kohm, bottom VDS
XM2  NG     IB     NC     VSS   sg13_lv_nmos w=2.1u l=1u ng=2 ad=0.714p as=0.714p pd=4.88u ps=4.88u        $ gm/ID 22 cascode
XM1  NC     NG     VSS    VSS   sg13_lv_nmos w=2.74u l=2u ng=2 ad=0.9316p as=0.9316p pd=6.16u ps=6.16u     $ gm/ID 20, L 2u, fingers copy by halves

* ------------------------------------------------------------------------------
* Divider
* ------------------------------------------------------------------------------
* Four equal segments put MID at half of VDDA. The two switches have similar
* on-resistance, and their difference moves MID by under 1 mV.
XM17 DT     PD     VDDA   VDDA  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       $ power-down switch
XR2  DT     R23    VSS   rhigh w=0.5e-6 l=135.3e-6                                                         $ 400 kohm
XR3  R23    MID    VSS   rhigh w=0.5e-6 l=135.3e-6                                                         $ 400 kohm
XR4  MID    R45    VSS   rhigh w=0.5e-6 l=135.3e-6                                                         $ 400 kohm
XR5  R45    DB     VSS   rhigh w=0.5e-6 l=135.3e-6                                                         $ 400 kohm
XM18 DB     PDB    VSS    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       $ power-down switch

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
* Self-cascode input devices: NMOS gm/gds is near 25 even at long L, and the
* amplifier must hold the follower gate 0.3 V above its own balance point.
XM3  X3     MID    CS     VSS   sg13_lv_nmos w=4.25u l=1u ng=1 ad=1.445p as=1.445p pd=9.18u ps=9.18u       $ gm/ID 28, tail stays above 0.15 V at slow_cold
XM5  D1     MID    X3     VSS   sg13_lv_nmos w=8.5u l=0.5u ng=1 ad=2.89p as=2.89p pd=17.68u ps=17.68u    $ self-cascode top, W/L 4 times XM3
XM4  X4     VCM    CS     VSS   sg13_lv_nmos w=4.25u l=1u ng=1 ad=1.445p as=1.445p pd=9.18u ps=9.18u       $ matched to XM3
XM6  G      VCM    X4     VSS   sg13_lv_nmos w=8.5u l=0.5u ng=1 ad=2.89p as=2.89p pd=17.68u ps=17.68u    $ matched to XM5
XM9  VS     PD     VDDA   VDDA  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       $ power-down switch
XM7  D1     D1     VS     VDDA  sg13_lv_pmos w=2.08u l=2u ng=1 ad=0.7072p as=0.7072p pd=4.84u ps=4.84u     $ gm/ID 15, L 2u for gain
XM8  G      D1     VS     VDDA  sg13_lv_pmos w=2.08u l=2u ng=1 ad=0.7072p as=0.7072p pd=4.84u ps=4.84u     $ matched to XM7
XM11 CS     PDB    T1     VSS   sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       $ power-down switch
XM10 T1     NG     VSS    VSS   sg13_lv_nmos w=2.74u l=2u ng=2 ad=0.9316p as=0.9316p pd=6.16u ps=6.16u     $ copy of XM1, 1 uA
XC1  G      VSS    cap_cmim w=16.2e-6 l=16.2e-6                                                            $ 0.4 pF, dominant pole
XM19 G      PD     VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u   $ power-down clamp

* ------------------------------------------------------------------------------
* Follower
* ------------------------------------------------------------------------------
XM13 FD     PD     VDDA   VDDA  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       $ power-down switch
XM12 FD     G      VCM    VSS   sg13_lv_nmos w=9.31u l=1u ng=1 ad=3.1654p as=3.1654p pd=19.3u ps=19.3u    $ gm/ID 24, gate 0.15 V under VDDA at slow_cold
XM14 VCM    IB     K14    VSS   sg13_lv_nmos w=6.3u l=1u ng=6 ad=2.142p as=2.142p pd=13.28u ps=13.28u     $ six fingers of XM2
XM15 K14    PDB    K16    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       $ power-down switch
XM16 K16    NG     VSS    VSS   sg13_lv_nmos w=8.22u l=2u ng=6 ad=2.7948p as=2.7948p pd=17.12u ps=17.12u  $ six fingers of XM1, 3 uA
XM20 VCM    PD     VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u     $ power-down clamp
.ends vcm_buffer
