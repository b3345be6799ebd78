ORIVA loop step response to a 10 mV reference step
.include loop_fixture.inc

* Reference stepping up 10 mV at 60 us and back at 120 us
* Each level gets 60 us, because at ss_cold the loop settles with a time constant near 10 us.
vref vref_source 0 pwl(0 1.2 60u 1.2 60.1u 1.21 120u 1.21 120.1u 1.2)

* Tolerance from the study in the loop note, without device bypass
.param reltol_run=5e-4
.csparam reltol_run={reltol_run}
.options bypass=0

.control
set num_threads=1
option reltol=$&reltol_run
save vout xdut.vfb xdut.clk
tran 5n 180u

* Void the run when VOUT leaves 7 V to 9 V
* A false solution of the kit's res_xhigh_po model can send the loop to hundreds of volts, and the
* figure, a ratio, would still look plausible. Dividing by zero stops ngspice with an error.
meas tran vout_highest max v(vout)
meas tran vout_lowest min v(vout)
let vout_in_range = (vout_highest lt 9)*(vout_lowest gt 7)

* Settled levels before, between and after the steps
meas tran level_start avg v(vout) from=55u to=60u
meas tran level_high avg v(vout) from=115u to=120u
meas tran level_end avg v(vout) from=175u to=180u
meas tran peak max v(vout) from=60u to=120u
meas tran trough min v(vout) from=120u to=180u

* Overshoot of each step against its own size
let overshoot_up_pct = 100*(peak - level_high)/(level_high - level_start)
let overshoot_down_pct = 100*(level_end - trough)/(level_high - level_end)
let step_up_mv = 1000*(level_high - level_start)
let overshoot_pct = ((overshoot_up_pct gt overshoot_down_pct)*overshoot_up_pct + (overshoot_up_pct le overshoot_down_pct)*overshoot_down_pct)/vout_in_range
print level_start level_high level_end step_up_mv overshoot_up_pct overshoot_down_pct overshoot_pct
rusage time traniter tranpoints
.endc
.end
