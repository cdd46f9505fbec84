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
* The StrongARM latch integrates its input noise from the strobe edge until
* DA and DB have fallen by a PMOS threshold and the cross pair turns on. That
* time, T_int, comes from a transient of a second comparator. The input pair's
* input-referred density is integrated up to 1/(2 T_int), and the reset noise
* left on DA and DB by the precharge devices is divided by the gain from the
* latch inputs to DA and DB at the end of T_int. Both terms are divided by the
* gain of both preamplifier stages.
*
* The latch's balance point with the strobe high has a finite gain, but DA
* sits near 0.15 V there with the input pair in triode, so it does not stand
* for a decision. The pair is biased instead with DA and DB held at the middle
* of their fall.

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

* ------------------------------------------------------------------------------
* Latch input pair at its integration bias
* ------------------------------------------------------------------------------
* Both latch inputs are driven from the same VB level, which keeps the
* preamplifier's noise out of this figure. DA and DB are held through
* noiseless 1 kohm half a PMOS threshold below VDDA. XA and XB are held at
* VDDA, where they stay until the cross pair turns on. Left free, they settled
* a few uV apart at slow_fast_passives.
Xlat VDDA 0 cm cm 0 VDDA VDDA decision_lat ib_lat 0 comparator
Ib_lat   VDDA ib_lat 1u
Cdec_lat decision_lat 0 5f
Elat_vb  lat_vb 0 xlat.vb 0 1
Vlat_p   xlat.kp lat_vb dc 0 ac 1
Vlat_n   xlat.kn lat_vb dc 0
Rlat_p   lat_vb xlat.gp  1G noisy=0
Rlat_n   lat_vb xlat.gn  1G noisy=0
Rlat_2p  lat_vb xlat.g2p 1G noisy=0
Rlat_2n  lat_vb xlat.g2n 1G noisy=0
Blat_d   lat_d 0 v=(v(vdda) + v(vt_gate))/2
Rlat_da  lat_d xlat.da 1k noisy=0
Rlat_db  lat_d xlat.db 1k noisy=0
Rlat_xa  VDDA  xlat.xa 1k noisy=0
Rlat_xb  VDDA  xlat.xb 1k noisy=0

* ------------------------------------------------------------------------------
* Latch strobe
* ------------------------------------------------------------------------------
* The 1 mV across the latch inputs gives the integration gain.
Vstb    strobe_tr 0 pulse(0 {vdd} 1n 0.1n 0.1n 5n 10n)
Xtr     VDDA 0 cm cm 0 VDDA strobe_tr decision_tr ib_tr 0 comparator
Ib_tr   VDDA ib_tr 1u
Cdec_tr decision_tr 0 5f
Etr_vb  tr_vb 0 xtr.vb 0 1
Rtr_p   tr_vb xtr.gp  1G noisy=0
Rtr_n   tr_vb xtr.gn  1G noisy=0
Rtr_2p  tr_vb xtr.g2p 1G noisy=0
Rtr_2n  tr_vb xtr.g2n 1G noisy=0
Vtr_p   tr_p  tr_vb 0.5m
Vtr_n   tr_n  tr_vb -0.5m
Rtr_kp  tr_p  xtr.kp  1G noisy=0
Rtr_kn  tr_n  xtr.kn  1G noisy=0

* PMOS threshold at 100 nA x W/L, the size of the latch's cross pair
XMvt vt_gate vt_gate VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
Ivt  vt_gate 0 0.77u

.control
op
let kelvin = v(temp) + 273.15
let cin_farad = v(cin)
let vtp = v(vdda) - v(vt_gate)
let latch_skew = abs(v(xlat.xa) - v(xlat.xb))
if latch_skew > 1e-6
  echo comparator_noise: latch operating point is not symmetric
  quit 1
end

* Preamplifier noise and sampled noise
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
set ac_plot = $curplot

* Integration time and gain
* The measures are preset negative because a failed one keeps its old value.
tran 5p 6n 0 5p
let t_edge = -1
let t_end = -1
let half = v(vdda)[0] / 2
let d_level = v(vdda)[0] - op1.vtp
let d_common = (v(xtr.da) + v(xtr.db)) / 2
meas tran t_edge when v(strobe_tr)=$&half rise=1
meas tran t_end when d_common=$&d_level fall=1
if t_edge < 0 or t_end < t_edge
  echo comparator_noise: integration time not measured
  quit 1
end
let t_int = t_end - t_edge
let f_noise = 1 / (2 * t_int)
let d_split = -1
let d_difference = v(xtr.da) - v(xtr.db)
meas tran d_split find d_difference at=$&t_end
let integration_gain = abs(d_split) / 1m
if integration_gain < 0.01 or integration_gain > 100
  echo comparator_noise: integration gain not measured
  quit 1
end
set tran_plot = $curplot

* Latch input noise
* The reset noise is taken with the strobe low and integrated to 1 THz,
* beyond the pole of the precharge devices and DA.
noise v(xlat.da, xlat.db) vlat_p dec 20 3k $&f_noise
setplot noise9
let integrated_power = integ(inoise_spectrum^2)
let integrated_rms = sqrt(integrated_power[length(integrated_power) - 1])
noise v(xtr.da, xtr.db) vin dec 20 3k 1t
setplot noise11
let reset_power = integ(onoise_spectrum^2)
let reset_rms = sqrt(reset_power[length(reset_power) - 1])

* Referred to the input
let preamp_rms_mv = 1e3 * noise1.output_rms / {$ac_plot}.preamp_gain
let ktc_rms_mv = 1e3 * sqrt(2 * 1.380649e-23 * op1.kelvin / op1.cin_farad)
let sampled_rms_mv = 1e3 * sqrt(noise3.sampled_rms^2 + (noise5.sampled_rms/{$ac_plot}.first_gain)^2 + (noise7.sampled_rms/{$ac_plot}.second_gain)^2)
let latch_input_rms_mv = 1e3 * sqrt(noise9.integrated_rms^2 + (noise11.reset_rms / {$tran_plot}.integration_gain)^2)
let latch_rms_mv = latch_input_rms_mv / {$ac_plot}.preamp_gain
let input_rms_mv = sqrt(preamp_rms_mv^2 + sampled_rms_mv^2 + latch_rms_mv^2)
let t_int_ns = 1e9 * {$tran_plot}.t_int
let latch_reset_mv = 1e3 * noise11.reset_rms
let latch_pair_mv = 1e3 * noise9.integrated_rms
print {$ac_plot}.first_gain
print {$ac_plot}.preamp_gain
print preamp_rms_mv
print sampled_rms_mv
print ktc_rms_mv
print t_int_ns
print {$tran_plot}.integration_gain
print latch_pair_mv
print latch_reset_mv
print latch_input_rms_mv
print latch_rms_mv
print input_rms_mv
.endc

.end
