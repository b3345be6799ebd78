ORIVA drift snapshot at the held code and the hold temperature
.include drift_fixture.inc

* Start from the loop settled at the corner's own temperature and code
.include loop_snapshot.inc

vref vref_source 0 1.2

* Tolerance of the drift testbench, without device bypass
.param reltol_run=1e-3
.param settle=160u
.csparam reltol_run={reltol_run}
.csparam settle={settle}
.csparam held={code}
.csparam keep_from={settle-2n}
.options bypass=0

.control
set num_threads=1
option reltol=$&reltol_run

* Keep every node over the last 2 ns only
save all
tran 5n $&settle $&keep_from 5n
set filetype=ascii
write snapshot.raw

let vout_end = mean(v(vout))
let held_code = $&held
print held_code vout_end
rusage time traniter tranpoints
.endc
.end
