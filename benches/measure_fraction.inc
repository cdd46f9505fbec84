* ==============================================================================
* measure_fraction.inc : conversion error with fractional resolution
* ==============================================================================
* Included after the control block that runs the analysis. Needs the control
* variables vdd, duty and period (.csparam) and these vectors:
*   deint_level   DEINT at the logic output
*   az_level      AZ at the comparator
*   plate         capacitor voltage, CAP_N - CAP_P
*   gate          comparator input, GP - GN
* The crossings count in clock cycles from DEINT rising, less 256 P, so the
* code is exact while the comparator figure lies in (-0.5, 0.5].
.control
let half = vdd/2
meas tran t_deint when deint_level=$&half rise=1
meas tran t_az_open when az_level=$&half fall=1 td=1u

* The balance point is taken just before the switches open, so the
* comparator figure carries their injection and the droop of the hold.
let t_balance = t_az_open - 2e-9
meas tran gate_balance find gate at=$&t_balance

meas tran t_plate when plate=0 cross=1 td=$&t_deint
meas tran t_gate when gate=$&gate_balance cross=1 td=$&t_deint
let plate_error_lsb = (t_plate - t_deint)/period - 256*duty
let comparator_error_lsb = (t_gate - t_deint)/period - 256*duty
echo "plate_error_lsb = $&plate_error_lsb"
echo "comparator_error_lsb = $&comparator_error_lsb"
.endc
