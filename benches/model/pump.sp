Pump Thevenin source at one clock

.include pump.inc

.csparam fclk={fclk}

.control
set num_threads=1
save i(vnear) i(vlow)

* Settle for 1 us, then average over 1 us, a whole number of clock periods
* The step is capped at the clock's 1 ns edge. Halving the cap moves the currents by under 0.06 %.
tran 1n 2u 0 1n
meas tran i_near avg i(vnear) from=1u to=2u
meas tran i_low avg i(vlow) from=1u to=2u
let fclk_mhz = fclk/1e6
let near_ua = i_near/1u
let low_ua = i_low/1u
print fclk_mhz near_ua low_ua
.endc
.end
