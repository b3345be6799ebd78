ORIVA loop step response to a 10 mV reference step
.include loop_fixture.inc

* Reference stepping up 10 mV at 30 us and back at 60 us
vref vref_source 0 pwl(0 1.2 30u 1.2 30.1u 1.21 60u 1.21 60.1u 1.2)

.options reltol=3e-3 bypass=1

.control
set num_threads=1
save vout
tran 5n 90u

* Settled levels before, between and after the steps
meas tran level_start avg v(vout) from=25u to=30u
meas tran level_high avg v(vout) from=55u to=60u
meas tran level_end avg v(vout) from=85u to=90u
meas tran peak max v(vout) from=30u to=60u
meas tran trough min v(vout) from=60u to=90u

* Overshoot of each step against its own size
let overshoot_up_pct = 100*(peak - level_high)/(level_high - level_start)
let overshoot_down_pct = 100*(level_end - trough)/(level_high - level_end)
let step_up_mv = 1000*(level_high - level_start)
let overshoot_pct = (overshoot_up_pct gt overshoot_down_pct)*overshoot_up_pct + (overshoot_up_pct le overshoot_down_pct)*overshoot_down_pct
print step_up_mv overshoot_up_pct overshoot_down_pct overshoot_pct
.endc
.end
