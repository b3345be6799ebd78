ORIVA output at a held code after the temperature has moved

.include drift_fixture.inc

* Start at the settled point
* The node voltages come from the end of a long run at each corner and hold temperature (make
* drift-snapshot) at this tolerance.
.include drift_snapshot.inc

vref vref_source 0 1.2

* Tolerance from the loop note
.param reltol_run=1e-3
.csparam reltol_run={reltol_run}
.options bypass=0

* Run length, the two averaging windows at its end, and the largest step
* With 5 ns steps the held output wandered by up to 4 mV over about 25 us at ff_hot, and the
* settling check voided the run; with 2 ns or 1 ns steps every run settles (loop note).
.param settle=20u
.param window=5u
.param tstep_run=1n
.csparam settle={settle}
.csparam tstep_run={tstep_run}
.csparam held={code}
.csparam late_from={settle-window}
.csparam early_from={settle-2*window}

.control
set num_threads=1
option reltol=$&reltol_run
save vout
tran $&tstep_run $&settle

* Void the run when VOUT leaves 7 V to 9 V
* A false solution of the kit's res_xhigh_po model can send the loop to hundreds of volts.
* Dividing by zero stops ngspice with an error.
meas tran vout_highest max v(vout)
meas tran vout_lowest min v(vout)
let vout_in_range = (vout_highest lt 9)*(vout_lowest gt 7)
let range_check = 1/vout_in_range

* Settled output over the last window, which must have moved less than 2 mV from the one before
meas tran vout_late avg v(vout) from=$&late_from to=$&settle
meas tran vout_early avg v(vout) from=$&early_from to=$&late_from
let drift_mv = 1000*(vout_late - vout_early)
let settled = abs(drift_mv) lt 2
let settle_check = 1/settled

let vout_v = vout_late
let vout_error_mv = 1000*(vout_late - 8.0)
let hold_error_mv = abs(vout_error_mv)
let held_code = $&held
print held_code vout_v vout_error_mv hold_error_mv drift_mv
rusage time traniter tranpoints
.endc
.end
