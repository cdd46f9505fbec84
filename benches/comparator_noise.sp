* comparator_noise : input-referred noise of the comparator after auto-zero
* ==============================================================================
* comparator_noise.sp : comparator input noise from .noise and kT/C
* ==============================================================================

* The figure is an estimate from .noise, because ngspice has no periodic noise
* analysis and its devices are silent in transient. The preamplifier noise at
* the latch inputs is integrated over its own bandwidth and divided by the gain
* of both preamplifier stages. The noise sampled across each pair of storage
* capacitors when auto-zero opens is added in quadrature, referred to the input
* by the gain ahead of it. The analytic kT/C of the input capacitors is printed
* beside it.
*
* The held nodes have no DC path in the compare phase. Noiseless 1 Gohm
* resistors set each of them to VB, its auto-zero level, and noise below 3 kHz
* is left out because auto-zero cancels it within the 52 us hold.
*
* The StrongARM latch cannot be seen by .noise, because it has no gain at a DC
* operating point: at its balance point with the strobe high the cross pair
* makes the small-signal gain from its inputs about -gm_in/gm_cross. Its input
* noise is taken as 1 mV rms and divided by the measured gain of both stages.

.option sparse

.param vcm={vdd/2}
.param cin={cap_carea*44.7*44.7 + 40e-18*4*44.7}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdda VDDA 0 {vdd}
Vcm  cm   0 {vcm}
Ib   VDDA ib 1u
Bt   temp 0 V=temper
Vc   cin  0 {cin}

* ------------------------------------------------------------------------------
* Comparator in its compare phase, latch reset
* ------------------------------------------------------------------------------
Vin  inp_src cm dc 0 ac 1
Rinp inp_src inp 10k
Rinn cm      inn 10k
Xdut VDDA 0 inp inn 0 VDDA 0 decision ib 0 comparator
Cdec decision 0 5f

* ------------------------------------------------------------------------------
* Comparator auto-zeroing
* ------------------------------------------------------------------------------
* The charge frozen on each storage capacitor is what auto-zero keeps, so the
* sampled figures are taken across the capacitors. The plates are driven from
* low impedance in the IP, and the source resistors here are noiseless.
Vin_az  inp_az_src cm dc 0 ac 1
Rinp_az inp_az_src inp_az 10k noisy=0
Rinn_az cm         inn_az 10k noisy=0
Xaz VDDA 0 inp_az inn_az VDDA 0 0 decision_az ib_az 0 comparator
Ib_az VDDA ib_az 1u
Cdec_az decision_az 0 5f
Eacross_p across_p 0 xaz.gp inp_az 1
Eacross_n across_n 0 xaz.gn inn_az 1
Estage2_p stage2_p 0 xaz.g2n xaz.on 1
Estage2_n stage2_n 0 xaz.g2p xaz.op 1
Estage3_p stage3_p 0 xaz.kp xaz.lp 1
Estage3_n stage3_n 0 xaz.kn xaz.ln 1

* ------------------------------------------------------------------------------
* Auto-zero level on the held gates
* ------------------------------------------------------------------------------
Ehold hold 0 xdut.vb 0 1
Rhp   hold xdut.gp  1G noisy=0
Rhn   hold xdut.gn  1G noisy=0
Rh2p  hold xdut.g2p 1G noisy=0
Rh2n  hold xdut.g2n 1G noisy=0
Rhkp  hold xdut.kp  1G noisy=0
Rhkn  hold xdut.kn  1G noisy=0

.control
op
let kelvin = v(temp) + 273.15
let cin_farad = v(cin)
noise v(xdut.kp, xdut.kn) vin dec 20 3k 10g
setplot noise1
let output_power = integ(onoise_spectrum^2)
let output_rms = sqrt(output_power[length(output_power) - 1])
noise v(across_p, across_n) vin_az dec 20 3k 10g
setplot noise3
let sampled_power = integ(onoise_spectrum^2)
let sampled_rms = sqrt(sampled_power[length(sampled_power) - 1])
noise v(stage2_p, stage2_n) vin_az dec 20 3k 10g
setplot noise5
let sampled_power = integ(onoise_spectrum^2)
let sampled_rms = sqrt(sampled_power[length(sampled_power) - 1])
noise v(stage3_p, stage3_n) vin_az dec 20 3k 10g
setplot noise7
let sampled_power = integ(onoise_spectrum^2)
let sampled_rms = sqrt(sampled_power[length(sampled_power) - 1])
ac lin 1 1e6 1e6
let first_gain = mag(v(xdut.on) - v(xdut.op))
let second_gain = mag(v(xdut.lp) - v(xdut.ln))
let preamp_gain = mag(v(xdut.kp) - v(xdut.kn))
let preamp_rms_mv = 1e3 * noise1.output_rms / preamp_gain
let ktc_rms_mv = 1e3 * sqrt(2 * 1.380649e-23 * op1.kelvin / op1.cin_farad)
let sampled_rms_mv = 1e3 * sqrt(noise3.sampled_rms^2 + (noise5.sampled_rms/first_gain)^2 + (noise7.sampled_rms/second_gain)^2)
let latch_rms_mv = 1.0 / preamp_gain
let input_rms_mv = sqrt(preamp_rms_mv^2 + sampled_rms_mv^2 + latch_rms_mv^2)
print first_gain
print preamp_gain
print preamp_rms_mv
print sampled_rms_mv
print ktc_rms_mv
print latch_rms_mv
print input_rms_mv
.endc

.end
