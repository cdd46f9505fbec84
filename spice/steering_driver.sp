* ==============================================================================
* steering_driver.sp : low-swing complementary drive of the steering pair
* ==============================================================================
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
* Rail VLO
* ------------------------------------------------------------------------------
* A diode copy of the steering device sets the low level of both gates, so
* the off device sits one steering VGS, 0.8 VCM, below the on device.
XM80  VLO     VLO     VSS     VSS   sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u            $ 2 copies of the steering device, 444 nA each
XM81  K81     PB      VDDA    VDDA  sg13_lv_pmos w=6.4u l=2u ng=4 ad=1.088p as=1.088p pd=7.76u ps=7.76u          $ 4 copies of XM6, 889 nA
XM82  VLO     PD      K81     VDDA  sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u           $ power-down switch
XM83  VLO     PD      VSS     VSS   sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u         $ holds the rail at VSS in power-down
XC3  VLO    VSS    cap_cmim w=25.3e-6 l=25.3e-6                                                                  $ 0.96 pF, takes the charge of each falling gate

* ------------------------------------------------------------------------------
* Enables
* ------------------------------------------------------------------------------
XM32  WSB     WINDOW  VDDA    VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM33  WSB     PDB     VDDA    VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM34  WSB     WINDOW  N34     VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM35  N34     PDB     VSS     VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM36  WB      WSB     VDDA    VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM37  WB      WSB     VSS     VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM38  DSB     DEINT   VDDA    VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM39  DSB     PDB     VDDA    VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM40  DSB     DEINT   N40     VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM41  N40     PDB     VSS     VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM42  DE      DSB     VDDA    VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM43  DE      DSB     VSS     VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Pulse chains
* ------------------------------------------------------------------------------
* Two chains square PULSE up. Chain A has one inverter more than chain B and
* smaller steps, so the complementary ends arrive together, and the cross-
* coupled inverters pull them into line. Both first gates compute
* NOT((PULSE and WINDOW) or DEINT) and hold their outputs high while disabled.
XM50  A1      PULSE   K50     VDDA  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u           $ squares the source edge
XM51  K50     DE      VDDA    VDDA  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u           $ DEINT path, in series
XM52  A1      WB      K50     VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM53  A1      PULSE   K53     VSS   sg13_lv_nmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u       $ the pulse device next to the output
XM54  K53     WB      VSS     VSS   sg13_lv_nmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
XM55  A1      DE      VSS     VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM56  A2      A1      VDDA    VDDA  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u         $ fan-out 2 in chain A
XM57  A2      A1      VSS     VSS   sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XM58  A3      A2      VDDA    VDDA  sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
XM59  A3      A2      VSS     VSS   sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM60  A4      A3      VDDA    VDDA  sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM61  A4      A3      VSS     VSS   sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

XM62  B1      PULSE   K62     VDDA  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u           $ squares the source edge
XM63  K62     DE      VDDA    VDDA  sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u           $ DEINT path, in series
XM64  B1      WB      K62     VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM65  B1      PULSE   K65     VSS   sg13_lv_nmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u       $ the pulse device next to the output
XM66  K65     WB      VSS     VSS   sg13_lv_nmos w=2.6u l=0.13u ng=1 ad=0.884p as=0.884p pd=5.88u ps=5.88u
XM67  B1      DE      VSS     VSS   sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XM68  B3      B1      VDDA    VDDA  sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u         $ fan-out 3 in chain B
XM69  B3      B1      VSS     VSS   sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u
XM70  B4      B3      VDDA    VDDA  sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XM71  B4      B3      VSS     VSS   sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

XM72  B4      A4      VDDA    VDDA  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ cross-coupled, aligns A4 and B4
XM73  B4      A4      VSS     VSS   sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM74  A4      B4      VDDA    VDDA  sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM75  A4      B4      VSS     VSS   sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM76  B3      A3      VDDA    VDDA  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u         $ cross-coupled, aligns A3 and B3
XM77  B3      A3      VSS     VSS   sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u
XM78  A3      B3      VDDA    VDDA  sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
XM79  A3      B3      VSS     VSS   sg13_lv_nmos w=0.75u l=0.13u ng=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
* Each output stage takes one NAND2 and one NOR2 output, so both stages see
* the same pair of edges. PD forces SA and SB low and SA_B and SB_B high.
XM92  K92     PD      VDDA    VDDA  sg13_lv_pmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XM93  SA      B4      K92     VDDA  sg13_lv_pmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u          $ stacked, so twice the NAND2 width
XM94  SA      B4      VSS     VSS   sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM95  SA      PD      VSS     VSS   sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM96  SA_B    A4      VDDA    VDDA  sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u        $ drives 9.5 um of switch gates
XM97  SA_B    PDB     VDDA    VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM98  SA_B    A4      K98     VSS   sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM99  K98     PDB     VSS     VSS   sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM100 K100    PD      VDDA    VDDA  sg13_lv_pmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u
XM101 SB      A4      K100    VDDA  sg13_lv_pmos w=20u l=0.13u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u          $ stacked, so twice the NAND2 width
XM102 SB      A4      VSS     VSS   sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
XM103 SB      PD      VSS     VSS   sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM104 SB_B    B4      VDDA    VDDA  sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u        $ drives 9.5 um of switch gates
XM105 SB_B    PDB     VDDA    VDDA  sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
XM106 SB_B    B4      K106    VSS   sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u
XM107 K106    PDB     VSS     VSS   sg13_lv_nmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u

* ------------------------------------------------------------------------------
* Output stages
* ------------------------------------------------------------------------------
* Each gate swings between VHI and VLO through a switch pair to each rail. The
* devices of one pair are driven in opposite directions, so their gate-drain
* charges cancel. The half-size dummies, with source and drain on the output,
* take up the channel charge of the PMOS to VHI as it opens, which otherwise
* lifted the falling gate above VHI. The PMOS to VHI is the strongest device,
* so the rising gate leads and the two cross near VHI.
XM84  STEER   SA_B    VHI     VHI   sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u         $ pull-up, the strongest switch
XM85  STEER   SA      VHI     VSS   sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ pairs with the pull-up
XM86  STEER   SA      VLO     VHI   sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ pairs with the pull-down
XM87  STEER   SA_B    VLO     VSS   sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u         $ pull-down, weaker than the pull-up
XM88  STEER   SA      STEER   VHI   sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u         $ dummy, half the pull-up
XM89  STEER   SA      STEER   VSS   sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u      $ dummy, half the pull-down

XM108 STEER_B SB_B    VHI     VHI   sg13_lv_pmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u         $ pull-up, the strongest switch
XM109 STEER_B SB      VHI     VSS   sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ pairs with the pull-up
XM110 STEER_B SB      VLO     VHI   sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u           $ pairs with the pull-down
XM111 STEER_B SB_B    VLO     VSS   sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u         $ pull-down, weaker than the pull-up
XM112 STEER_B SB      STEER_B VHI   sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u         $ dummy, half the pull-up
XM113 STEER_B SB      STEER_B VSS   sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u      $ dummy, half the pull-down
Cw_s  STEER   VSS 3f                                                                                             $ wire estimate to the steering pair
Cw_sb STEER_B VSS 3f                                                                                             $ wire estimate to the steering pair
.ends steering_driver
