* mismatch_comparator : comparator threshold after auto-zero and a 52 us hold
* ==============================================================================
* mismatch_comparator.sp : decision threshold of one mismatch sample
* ==============================================================================

* The plates follow a full-scale conversion as in comparator_hold. De-
* integration slows to 0.5 mV/us from 3 mV before the crossing, and the
* latch is strobed every 100 ns from there on, so each strobe steps the
* input by 0.05 mV. The threshold is the input difference at
* which DECISION falls, in LSB of 1.41 mV. It holds the offsets left after
* auto-zero, the injection and droop of the hold, and the preamplifier delay.

* Statistical models: each run is one mismatch sample
.param mc_mm_switch=1

* The latch edges stopped 3 of 12 samples with a time step too small under a
* 20 ns step cap, and 2 of 12 under trapezoidal integration. A 5 ns cap
* passed all five of those, with thresholds within 0.002 LSB of the runs that
* ended, and one of 30 samples still stopped 10.6 us into the slow approach.
* The run therefore ends once the input is 1.5 mV past zero, which no sample
* reached. With the comparator's power-down tie, sample 2 stopped at a strobe
* edge under the 5 ns cap. A 2 ns cap, trapezoidal integration and tighter
* abstol and chgtol each ended it, within 0.001 mV of one another.
.option reltol=1e-4

.param vcm={vdd/2}
.param fs=0.36
.param lsb=1.41m
.param tint=25.6u
.param slope={fs/tint}
.param approach=3m
.param creep=0.5m
.param taz=1u
.param t1={taz + 0.2u}
.param t2={t1 + tint}
.param t3={t2 + 0.2u}
.param t4={t3 + (fs - approach)/slope}
.param t5={t4 + 2*approach/creep*1u}
.param t6={t4 + (approach + 1.5m)/creep*1u}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdda VDDA 0 {vdd}
Iref VDDA iref 1u
Ciref iref 0 1p
XBIAS VDDA 0 iref 0 ib_steer ib_drv ib_amp ib_cmp ib_vcm bias_mirror
XD1 ib_steer ib_steer 0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD2 ib_drv   ib_drv   0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD3 ib_amp   ib_amp   0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XD4 ib_vcm   ib_vcm   0 0 sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* Plates and controls
* ------------------------------------------------------------------------------
Vinp inp_src 0 pwl(0 {vcm} {t1} {vcm} {t2} {vcm + fs} {t2 + 20n} {vcm + fs} {t2 + 40n} {vcm} {t5} {vcm})
Vinn inn_src 0 pwl(0 {vcm} {t3 - 20n} {vcm} {t3} {vcm - fs} {t4} {vcm - approach} {t5} {vcm + approach})
Rinp inp_src inp 1k
Rinn inn_src inn 1k
Vaz   az   0 pwl(0 {vdd} {taz} {vdd} {taz + 0.1n} 0)
Vazb  az_b 0 pwl(0 0 {taz} 0 {taz + 0.1n} {vdd})
Vstb  strobe 0 pulse(0 {vdd} {t4 + 50n} 0.1n 0.1n 49.9n 100n)
XDUT VDDA 0 inp inn az az_b strobe decision ib_cmp 0 comparator
Cdec decision 0 5f

* Instants for the control block
Vt4  time_slow 0 {t4 + 120n}
Vlsb lsb_volts 0 {lsb}

.tran 2n {t6} 0 2n
.save v(vdda) v(decision) v(inp) v(inn) v(time_slow) v(lsb_volts)

.control
run
let at_slow = v(time_slow)[0]
let volts_per_lsb = v(lsb_volts)[0]
let input = v(inp) - v(inn)
let half = v(vdda)[0] / 2
meas tran decision_slow find v(decision) at=$&at_slow
meas tran t_decision when v(decision)=$&half fall=1 from=$&at_slow
meas tran threshold find input at=$&t_decision
let offset_mv = 1e3 * threshold
let offset_lsb = threshold / volts_per_lsb
* DECISION must be high after the first strobe of the slow approach.
if decision_slow < half
  echo mismatch_comparator: DECISION fell before the slow approach
  quit 1
end
print offset_mv
print offset_lsb
quit
.endc

.end
