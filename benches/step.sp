ORIVA loop step response to a 10 mV reference step
.include loop_fixture.inc

* Reference stepping up 10 mV after 10 us and back one level later
* The loop starts from its settled snapshot, so the first level only needs a window to average.
* Each later level lasts about eight closed-loop time constants of its corner (loop note).
.param start=10u
.param level={vdd < 3.15 ? 40u : 25u}
vref vref_source 0 pwl(0 1.2 {start} 1.2 {start+0.1u} 1.21 {start+level} 1.21 {start+level+0.1u} 1.2)
.csparam start={start}
.csparam up_end={start+level}
.csparam down_end={start+2*level}
.csparam start_from={start-5u}
.csparam up_from={start+level-5u}
.csparam down_from={start+2*level-5u}

* Tolerance from the study in the loop note, without device bypass
* At ss_cold halving 1e-3 moved the overshoot by 8 % of the step, so that corner keeps 5e-4.
.param reltol_run={vdd < 3.15 ? 5e-4 : 1e-3}
.csparam reltol_run={reltol_run}
.options bypass=0

* Waveforms for the datasheet curves (make curves), off in CI
.param waves=0
.csparam waves={waves}

.control
set num_threads=1
option reltol=$&reltol_run
save vout xdut.vfb xdut.clk
if waves > 0
  save vref
end
tran 5n $&down_end

* Void the run when VOUT leaves 7 V to 9 V
* A false solution of the kit's res_xhigh_po model can send the loop to hundreds of volts, and the
* figure, a ratio, would still look plausible. Dividing by zero stops ngspice with an error.
meas tran vout_highest max v(vout)
meas tran vout_lowest min v(vout)
let vout_in_range = (vout_highest lt 9)*(vout_lowest gt 7)

* Settled levels before, between and after the steps
meas tran level_start avg v(vout) from=$&start_from to=$&start
meas tran level_high avg v(vout) from=$&up_from to=$&up_end
meas tran level_end avg v(vout) from=$&down_from to=$&down_end
meas tran peak max v(vout) from=$&start to=$&up_end
meas tran trough min v(vout) from=$&up_end to=$&down_end

* Overshoot of each step against its own size
let overshoot_up_pct = 100*(peak - level_high)/(level_high - level_start)
let overshoot_down_pct = 100*(level_end - trough)/(level_high - level_end)
let step_up_mv = 1000*(level_high - level_start)
let overshoot_pct = ((overshoot_up_pct gt overshoot_down_pct)*overshoot_up_pct + (overshoot_up_pct le overshoot_down_pct)*overshoot_down_pct)/vout_in_range
print level_start level_high level_end step_up_mv overshoot_up_pct overshoot_down_pct overshoot_pct

* Write the curve vectors when asked
if waves > 0
  set filetype=ascii
  write step_waves.raw vout vref
end

rusage time traniter tranpoints
.endc
.end
