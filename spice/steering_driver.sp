* ==============================================================================
* steering_driver.sp : complementary drive of the steering pair
* ==============================================================================
* STEER and STEER_B are low in power-down, with VHI held at VDDA and both
* pull-up paths disabled. STEER = (PULSE and WINDOW) or DEINT.
.subckt steering_driver VDDA VSS PULSE WINDOW DEINT STEER STEER_B VCM IB PD

* ------------------------------------------------------------------------------
* Power-down inverter
* ------------------------------------------------------------------------------
XM30  PDB    PD     VDDA   VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM31  PDB    PD     VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Bias head
* ------------------------------------------------------------------------------
XR1  IB     NG     VSS   rhigh w=0.5e-6 l=54.1e-6                                                        $ 160 kohm, bottom VDS
XM2   NG     IB     NC     VSS   sg13_lv_nmos w=2.16u l=1u ng=9 ad=0.7344p as=0.7344p pd=10.44u ps=10.44u $ gm/ID 22 cascode
XM1   NC     NG     VSS    VSS   sg13_lv_nmos w=4.05u l=2u ng=9 ad=1.377p as=1.377p pd=14.22u ps=14.22u  $ gm/ID 22, L 2u for matching
XM6   PB     PB     VDDA   VDDA  sg13_lv_pmos w=1.6u l=2u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u     $ gm/ID 18, L 2u
XM5   PB     IB     K5     VSS   sg13_lv_nmos w=0.48u l=1u ng=2 ad=0.1632p as=0.1632p pd=2.32u ps=2.32u  $ 2 fingers of XM2
XM4   K5     PDB    K3     VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    $ power-down switch
XM3   K3     NG     VSS    VSS   sg13_lv_nmos w=0.9u l=2u ng=2 ad=0.306p as=0.306p pd=3.16u ps=3.16u     $ 2 fingers of XM1, 222 nA

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
* REF is 0.8 VCM, so the ON steering device keeps 0.2 VCM across it (108 mV
* at slow_cold) and TAIL stays 0.4 V above VSS at fast_hot.
XR2  VCM    REF    VSS   rhigh w=0.5e-6 l=135.3e-6                                                       $ 400 kohm
XR3  REF    R34    VSS   rhigh w=0.5e-6 l=135.3e-6                                                       $ 400 kohm
XR4  R34    R45    VSS   rhigh w=0.5e-6 l=135.3e-6                                                       $ 400 kohm
XR5  R45    R56    VSS   rhigh w=0.5e-6 l=135.3e-6                                                       $ 400 kohm
XR6  R56    DB     VSS   rhigh w=0.5e-6 l=135.3e-6                                                       $ 400 kohm
XM26  DB     PDB    VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    $ power-down switch

* ------------------------------------------------------------------------------
* Rail VHI
* ------------------------------------------------------------------------------
* XM10 copies one steering device at the steering current. The amplifier
* holds its source RS on REF, so a gate at VHI leaves TAIL near 0.8 VCM.
XM10  VHI    VHI    RS     VSS   sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       $ the steering device, copied
XM9   RS     IB     K9     VSS   sg13_lv_nmos w=0.96u l=1u ng=4 ad=0.3264p as=0.3264p pd=4.64u ps=4.64u  $ 4 fingers of XM2
XM8   K9     PDB    K7     VSS   sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ power-down switch
XM7   K7     NG     VSS    VSS   sg13_lv_nmos w=1.8u l=2u ng=4 ad=0.612p as=0.612p pd=6.32u ps=6.32u     $ 4 fingers of XM1, 444 nA
XM11  K11    PB     VDDA   VDDA  sg13_lv_pmos w=3.2u l=2u ng=2 ad=1.088p as=1.088p pd=7.76u ps=7.76u     $ 2 copies of XM6, 444 nA
XM12  CSP    PD     K11    VDDA  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ power-down switch
XM13  DA     REF    CSP    VDDA  sg13_lv_pmos w=1.66u l=1u ng=1 ad=0.5644p as=0.5644p pd=4u ps=4u        $ gm/ID 22
XM14  DBN    RS     CSP    VDDA  sg13_lv_pmos w=1.66u l=1u ng=1 ad=0.5644p as=0.5644p pd=4u ps=4u        $ matched to XM13
XM15  DA     DA     VSS    VSS   sg13_lv_nmos w=0.23u l=1u ng=1 ad=0.0782p as=0.0782p pd=1.14u ps=1.14u  $ gm/ID 18
XM16  DBN    DBN    VSS    VSS   sg13_lv_nmos w=0.23u l=1u ng=1 ad=0.0782p as=0.0782p pd=1.14u ps=1.14u  $ matched to XM15
XM17  VHI    DA     K17    VSS   sg13_lv_nmos w=1.84u l=1u ng=8 ad=0.6256p as=0.6256p pd=9.12u ps=9.12u  $ 8 fingers of XM15
XM18  K17    PDB    VSS    VSS   sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ power-down switch
XM19  PD2    DBN    VSS    VSS   sg13_lv_nmos w=0.23u l=1u ng=1 ad=0.0782p as=0.0782p pd=1.14u ps=1.14u  $ copy of XM16
XM20  PD2    PD2    VS2    VDDA  sg13_lv_pmos w=0.81u l=1u ng=1 ad=0.2754p as=0.2754p pd=2.3u ps=2.3u    $ gm/ID 18
XM21  VHI    PD2    VS2    VDDA  sg13_lv_pmos w=6.48u l=1u ng=8 ad=2.2032p as=2.2032p pd=18.4u ps=18.4u    $ 8 fingers of XM20
XM22  VS2    PD     VDDA   VDDA  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u      $ power-down switch
XM23  K23    PB     VDDA   VDDA  sg13_lv_pmos w=3.2u l=2u ng=2 ad=1.088p as=1.088p pd=7.76u ps=7.76u     $ 2 copies of XM6, carries XM10
XM24  VHI    PD     K23    VDDA  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ power-down switch
XM25  VHI    PDB    VDDA   VDDA  sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u    $ holds the rail at VDDA in power-down
XC1  VHI    VSS    cap_cmim w=63.2e-6 l=63.2e-6                                                          $ 6 pF, holds the rail through each edge

* ------------------------------------------------------------------------------
* Enables
* ------------------------------------------------------------------------------
* WINDOW and DEINT set static enables only. In power-down the STEER pull-up
* and the STEER_B pull-up are both disabled.
XM32  WSB    WINDOW VDDA   VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM33  WSB    PDB    VDDA   VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM34  WSB    WINDOW N34    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM35  N34    PDB    VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM36  WB     WSB    VDDA   VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM37  WB     WSB    VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM38  DSB    DEINT  VDDA   VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM39  DSB    PDB    VDDA   VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM40  DSB    DEINT  N40    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM41  N40    PDB    VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM42  DIB    DEINT  VDDA   VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM43  DIB    DEINT  VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM44  DBB    DIB    VDDA   VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM45  DBB    PDB    VDDA   VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM46  DBB    DIB    N46    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM47  N46    PDB    VSS    VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Pulse buffer
* ------------------------------------------------------------------------------
* PP and PN leave N0 through one inverter and one pass gate of equal delay.
XM50  N0     PULSE  VBUF   VDDA  sg13_lv_pmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
XM51  N0     PULSE  VSS    VSS   sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XM52  PP     N0     VBUF   VDDA  sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM53  PP     N0     VSS    VSS   sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* The buffer rail is cut in power-down, so the running pulse draws nothing.
XM56  VBUF   PD     VDDA   VDDA  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u      $ 4u keeps the rail within 20 mV at buffer edges
XC2  VBUF   VSS    cap_cmim w=11.5e-6 l=11.5e-6                                                          $ 0.2 pF local decoupling of the buffer rail
XM54  PN     VDDA   N0     VSS   sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u      $ always on, matches the delay of XM52, XM53
XM55  PN     VSS    N0     VDDA  sg13_lv_pmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u      $ always on

* ------------------------------------------------------------------------------
* Output stages
* ------------------------------------------------------------------------------
* The pulse device sits next to the output and the enable next to the rail in
* every active path. The pull-ups are stronger than the pull-downs, so the
* rising output passes the falling one high and one steering device always
* conducts.
XM60  U1     WSB    VHI    VHI   sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM61  STEER  PN     U1     VHI   sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM62  STEER  DSB    VHI    VHI   sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM63  STEER  PN     D1     VSS   sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM64  STEER  WSB    D1     VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM65  D1     DSB    VSS    VSS   sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u

XM70  U2     DBB    VHI    VHI   sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM71  STEER_B PP     U2     VHI   sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM72  STEER_B WB     U2     VHI   sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM73  STEER_B PP     D2     VSS   sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM74  D2     WB     VSS    VSS   sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XM75  STEER_B DBB    VSS    VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_s  STEER   VSS 3f                                                                                     $ wire estimate to the steering pair
Cw_sb STEER_B VSS 3f                                                                                     $ wire estimate to the steering pair
.ends steering_driver
