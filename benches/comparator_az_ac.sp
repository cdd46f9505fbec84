* comparator_az_ac : phase margin of the comparator auto-zero loop
* ==============================================================================
* comparator_az_ac.sp : auto-zero loop gain by double injection
* ==============================================================================

* Each input device is closed from drain to gate during auto-zero. The loop is
* broken outside the cell: the comparator's own switches are held open and a
* copy of each (sg13_lv_nmos, 0.15u by 0.5u, gate at VDDA) closes the loop
* through a probe on the held gate. Voltage and current are injected in turn,
* differentially, and T = (Tv Ti - 1) / (Tv + Ti + 2). The copies must follow
* XM7 and XM9 of spice/comparator.sp.

.param vcm={vdd/2}

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdda VDDA 0 {vdd}
Vcm  cm   0 {vcm}
Ib   VDDA ib 1u

* ------------------------------------------------------------------------------
* Comparator with its inputs on the integrator plates
* ------------------------------------------------------------------------------
Rinp cm inp 10k
Rinn cm inn 10k
Xdut VDDA 0 inp inn 0 VDDA 0 decision ib 0 comparator
Cdec decision 0 5f

* ------------------------------------------------------------------------------
* Loop closed through switch copies and probes
* ------------------------------------------------------------------------------
Xswp xdut.on VDDA return_p 0 sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xswn xdut.op VDDA return_n 0 sg13_lv_nmos w=0.15u l=0.5u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u
Vzp  xdut.gp return_p dc 0 ac 1 0
Vzn  xdut.gn return_n dc 0 ac 1 180
Izp  0 xdut.gp dc 0 ac 0 0
Izn  0 xdut.gn dc 0 ac 0 180

.control
ac dec 40 1e3 10g
let tv = -(v(return_p) - v(return_n)) / (v(xdut.gp) - v(xdut.gn))
alter vzp acmag = 0
alter vzn acmag = 0
alter izp acmag = 1
alter izn acmag = 1
ac dec 40 1e3 10g
let returned = i(vzp) - i(vzn)
let ti = returned / (2 - returned)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover_hz when loop_db = 0
meas ac crossover_deg find loop_deg at = crossover_hz
let dc_gain_db = loop_db[0]
let pm_az_deg = 180 + crossover_deg
print dc_gain_db
print crossover_hz
print pm_az_deg
.endc

.end
