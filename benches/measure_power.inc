* ==============================================================================
* measure_power.inc : supply power over one conversion
* ==============================================================================
* Averages both supplies from BUSY rising to VALID rising. Included after the
* control block that runs the analysis, and needs the control variable vdd
* (.csparam) and the sources vdda and vddd.
.control
let half = vdd/2
meas tran t_busy when v(busy)=$&half rise=1
meas tran t_done when v(valid)=$&half rise=1
meas tran idda_avg avg i(vdda) from=$&t_busy to=$&t_done
meas tran iddd_avg avg i(vddd) from=$&t_busy to=$&t_done
let power = -(idda_avg + iddd_avg)*vdd*1e6
echo "power_uw = $&power"
.endc
