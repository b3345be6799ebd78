ORIVA loop snapshot at the settled point
.include loop_fixture.inc

vref vref_source 0 1.2

* Tolerance of the step testbench, without device bypass
.param reltol_run=5e-4
.param settle=120u
.csparam reltol_run={reltol_run}
.csparam settle={settle}
.csparam keep_from={settle-2n}
.options bypass=0

.control
set num_threads=1
option reltol=$&reltol_run

* Keep every node over the last 2 ns only
save all
* Cap the step at 5 ns as in the step testbench, because the default cap follows the kept span
tran 1n $&settle $&keep_from 5n
set filetype=ascii
write snapshot.raw

meas tran vout_end find v(vout) at=$&settle
meas tran vfb_end find v(xdut.vfb) at=$&settle
print vout_end vfb_end
rusage time traniter tranpoints
.endc
.end
