* ==============================================================================
* integrator_amp.sp : two-stage Miller integrator amplifier
* ==============================================================================
.subckt integrator_amp VDDA VSS INP INN OUT IB PD

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XM0   IB           IB           VSS          VSS  sg13_lv_nmos w=1.9u l=2u ng=1 ad=0.646p as=0.646p pd=4.48u ps=4.48u $ diode at gm/ID 18, L 2u for mirror gds
XM5   sink         IB           VSS          VSS  sg13_lv_nmos w=9.5u l=2u ng=5 ad=3.23p as=3.23p pd=19.68u ps=19.68u $ 5 uA in five fingers of the diode
XM11  pbias        IB           VSS          VSS  sg13_lv_nmos w=1.9u l=2u ng=1 ad=0.646p as=0.646p pd=4.48u ps=4.48u $ 1 uA copy
XM12  pbias        pbias        supply_c     VDDA sg13_lv_pmos w=1.48u l=2u ng=1 ad=0.5032p as=0.5032p pd=3.64u ps=3.64u $ gm/ID 10 diode
XM13  cascode_gate pbias        supply_c     VDDA sg13_lv_pmos w=1.48u l=2u ng=1 ad=0.5032p as=0.5032p pd=3.64u ps=3.64u $ 1 uA into the cascode diode

* The cascode gate diode returns its current into the tail node, so the gate
* tracks the pair's source and each input device keeps about 0.2 V across it.
XM10  cascode_gate cascode_gate tail         VSS  sg13_lv_nmos w=0.34u l=4u ng=1 ad=0.1156p as=0.1156p pd=1.36u ps=1.36u $ gm/ID 7.2, VGS 0.2 V above the cascodes

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
XM1   left         INN          tail         VSS  sg13_lv_nmos w=5.48u l=2u ng=1 ad=1.863p as=1.863p pd=11.64u ps=11.64u $ gm/ID 20 at 2 uA, L 2u for low VGS
XM2   right        INP          tail         VSS  sg13_lv_nmos w=5.48u l=2u ng=1 ad=1.863p as=1.863p pd=11.64u ps=11.64u $ gm/ID 20 at 2 uA, L 2u for low VGS
XM8   mirror       cascode_gate left         VSS  sg13_lv_nmos w=2.88u l=1u ng=1 ad=0.9792p as=0.9792p pd=6.44u ps=6.44u $ gm/ID 20
XM9   stage1       cascode_gate right        VSS  sg13_lv_nmos w=2.88u l=1u ng=1 ad=0.9792p as=0.9792p pd=6.44u ps=6.44u $ gm/ID 20
XM3   mirror       mirror       supply_a     VDDA sg13_lv_pmos w=4.23u l=1u ng=1 ad=1.438p as=1.438p pd=9.14u ps=9.14u $ gm/ID 15, gm/gds 126
XM4   stage1       mirror       supply_a     VDDA sg13_lv_pmos w=4.23u l=1u ng=1 ad=1.438p as=1.438p pd=9.14u ps=9.14u $ gm/ID 15, gm/gds 126

* ------------------------------------------------------------------------------
* Output stage and compensation
* ------------------------------------------------------------------------------
XM6   OUT          stage1       supply_b     VDDA sg13_lv_pmos w=25.38u l=1u ng=6 ad=8.629p as=8.629p pd=51.44u ps=51.44u $ 12 uA in six fingers of the load, gm 180 uS
XM7   OUT          IB           out_src      VSS  sg13_lv_nmos w=22.8u l=2u ng=12 ad=7.752p as=7.752p pd=46.28u ps=46.28u $ 12 uA in twelve fingers of the diode
XR1   stage1       compensation VSS  rppd w=0.5e-6 l=25.5e-6 $ 13.2 kohm, zero near the output pole
XC1   compensation OUT          cap_cmim w=32.53e-6 l=32.53e-6 $ 1.6 pF, 4 MHz unity gain from 40 uS

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* Headers open every branch from VDDA, IB is pulled low and OUT is held at
* VDDA. Through the PMOS halves of the switches, S and the plates follow OUT,
* so at wake-up the plates fall to VCM. Their step then kicks the comparator's
* held gates down, where its NMOS auto-zero switches conduct well; a rising
* step left those gates high and took 2.6 us to settle at slow_cold.
XM14  supply_a     PD           VDDA         VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 4 uA
XM15  supply_b     PD           VDDA         VDDA sg13_lv_pmos w=10u l=0.13u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 12 uA at under 20 mV
XM16  supply_c     PD           VDDA         VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ 2 uA
XM17  OUT          pd_b         VDDA         VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, leaks into a driven node
XM18  IB           PD           VSS          VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, 1% of the bias at fast_hot

* Hold the output device and the cascodes off in power-down. A floating stage1
* turns the output device fully on, and its header then leaks about 100 nA at
* fast_hot. The tail device leaks as much at VGS = 0, so it gets its own cut.
XM19  pd_b         PD           VDDA         VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum inverter
XM20  pd_b         PD           VSS          VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM21  stage1       pd_b         VDDA         VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, off in operation
XM22  cascode_gate PD           VSS          VSS  sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum, off in operation
XM23  tail         pd_b         sink         VSS  sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 5 uA at 2 mV
* With OUT held at VDDA, the output sink leaked 0.6 uA at fast_hot; a cut
* in its source stacks it off.
XM24  out_src      pd_b         VSS          VSS  sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ 12 uA at 2 mV

.ends integrator_amp
