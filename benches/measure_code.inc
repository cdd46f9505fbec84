* ==============================================================================
* measure_code.inc : code and code error of the first conversion
* ==============================================================================
* Reads the output bits once VALID has fallen again, one cycle after the
* update, so no bit is caught mid-edge. Needs the parameters vdd and duty, and
* the nodes valid and code0 to code7 at pin level.
.meas tran t_valid  when v(valid)='vdd/2' rise=1
.meas tran bit0 find v(code0) when v(valid)='vdd/2' fall=1
.meas tran bit1 find v(code1) when v(valid)='vdd/2' fall=1
.meas tran bit2 find v(code2) when v(valid)='vdd/2' fall=1
.meas tran bit3 find v(code3) when v(valid)='vdd/2' fall=1
.meas tran bit4 find v(code4) when v(valid)='vdd/2' fall=1
.meas tran bit5 find v(code5) when v(valid)='vdd/2' fall=1
.meas tran bit6 find v(code6) when v(valid)='vdd/2' fall=1
.meas tran bit7 find v(code7) when v(valid)='vdd/2' fall=1
.meas tran code param='floor((bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4 + 32*bit5 + 64*bit6 + 128*bit7)/vdd + 0.5)'
.meas tran code_error_lsb param='abs(code - 256*duty)'
