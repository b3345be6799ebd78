ORIVA output at a held code after the temperature has moved

* Code that calibration ends on at the other end of the temperature range
* The run itself is at the hold temperature. The codes are those that the model's calibration
* ends on at each corner's process and supply with the temperature at cal_temp (drift bench).
.param cal_temp=-20
.param code_cold={vdd < 3.15 ? 23 : (vdd > 3.45 ? 10 : 13)}
.param code_hot={vdd < 3.15 ? 16 : (vdd > 3.45 ? 6 : 8)}
.param code={cal_temp < 30 ? code_cold : code_hot}
.include loop_circuit.inc

* Start from the loop settled at the corner's own temperature and code
.include loop_snapshot.inc

vref vref_source 0 1.2

* Tolerance from the loop note
.param reltol_run=1e-3
.csparam reltol_run={reltol_run}
.options bypass=0

* Run length, and the two averaging windows at its end
.param settle=40u
.param window=5u
.csparam settle={settle}
.csparam held={code}
.csparam late_from={settle-window}
.csparam early_from={settle-2*window}

.control
set num_threads=1
option reltol=$&reltol_run
save vout
tran 5n $&settle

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
