* ==============================================================================
* integrator_core.sp : integrator amplifier, steering pair, switches, 32 pF
* ==============================================================================
.include "integrator_amp.sp"

.subckt integrator_core VDDA VSS S OUT CAP_P CAP_N DUMP TAIL VCM STEER STEER_B
+ PHI_A PHI_A_B PHI_B PHI_B_B RESET RESET_B IB PD

* ------------------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------------------
XAMP  VDDA VSS VCM S OUT IB PD integrator_amp

* ------------------------------------------------------------------------------
* Steering pair
* ------------------------------------------------------------------------------
* Both devices share one source diffusion, so each carries half of it.
XM1   S            STEER        TAIL         VSS  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.17p pd=2.68u ps=1.34u
XM2   DUMP         STEER_B      TAIL         VSS  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.17p pd=2.68u ps=1.34u

* ------------------------------------------------------------------------------
* Orientation and reset gates
* ------------------------------------------------------------------------------
* Orientation A
XM3   CAP_P        PHI_A        S            VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ L 0.5u conducts at mid-rail at slow_cold
XM4   CAP_P        PHI_A_B      S            VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM5   CAP_N        PHI_A        OUT          VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ four plate devices 2 fF
XM6   CAP_N        PHI_A_B      OUT          VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Orientation B
XM7   CAP_N        PHI_B        S            VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM8   CAP_N        PHI_B_B      S            VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM9   CAP_P        PHI_B        OUT          VSS  sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM10  CAP_P        PHI_B_B      OUT          VDDA sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Reset
XM11  OUT          RESET        S            VSS  sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ wider for the reset loop pole
XM12  OUT          RESET_B      S            VDDA sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* The plates discharge through this gate, not through the orientation gates,
* whose resistance would leave 32 pF a time constant near 1 us.
XM13  CAP_P        RESET        CAP_N        VSS  sg13_lv_nmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 3 mV to 0.02 LSB within Reset at slow_cold
XM14  CAP_P        RESET_B      CAP_N        VDDA sg13_lv_pmos w=6u l=0.5u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* ------------------------------------------------------------------------------
* Capacitor array
* ------------------------------------------------------------------------------
* CAP_P is the top plate. The bottom plates face a shield tied to CAP_P, so
* their coupling adds to C and CAP_N, which moves to S at the flip, stays light.
XC1   CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6 $ 25.77u square, 1.0 pF at typical
XC2   CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC3   CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC4   CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC5   CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC6   CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC7   CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC8   CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC9   CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC10  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC11  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC12  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC13  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC14  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC15  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC16  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC17  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC18  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC19  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC20  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC21  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC22  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC23  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC24  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC25  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC26  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC27  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC28  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC29  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC30  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC31  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6
XC32  CAP_P CAP_N cap_cmim w=25.77e-6 l=25.77e-6

.ends integrator_core
