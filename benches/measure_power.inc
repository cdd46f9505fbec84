* ==============================================================================
* measure_power.inc : supply power over one conversion
* ==============================================================================
* Averages both supplies from BUSY rising to VALID rising. Needs vdd and the
* sources vdda and vddd.
.meas tran t_busy   when v(busy)='vdd/2' rise=1
.meas tran t_done   when v(valid)='vdd/2' rise=1
.meas tran idda_avg avg i(vdda) from=t_busy to=t_done
.meas tran iddd_avg avg i(vddd) from=t_busy to=t_done
.meas tran power_uw param='-(idda_avg + iddd_avg)*vdd*1e6'
