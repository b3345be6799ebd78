ORIVA output ripple after the filter
.include loop_fixture.inc

vref vref_source 0 1.2

* Tolerance from the study in the loop note, without device bypass
.param reltol_run=2e-4
.csparam reltol_run={reltol_run}
.options bypass=0

.csparam vdda_level={vdd}

* Settle briefly from the snapshot, then take 4 us of ripple
* The datasheet spectrum sets a longer span for its frequency resolution.
.param settle=4u
.param span=4u
.csparam settle={settle}
.csparam span_end={settle+span}

* Waveforms for the datasheet curves (make curves), off in CI
.param waves=0
.csparam waves={waves}

.control
set num_threads=1
option reltol=$&reltol_run
save vout xdut.clk
.include ../build/stress/ripple_saves.inc
tran 0.5n $&span_end

* Void the run when VOUT leaves 7 V to 9 V
* A false solution of the kit's res_xhigh_po model can send the loop to hundreds of volts, and the
* figure, a ratio, would still look plausible. Dividing by zero stops ngspice with an error.
meas tran vout_highest max v(vout)
meas tran vout_lowest min v(vout)
let vout_in_range = (vout_highest lt 9)*(vout_lowest gt 7)

* Clock period over 30 periods
let clock_half = vdda_level/2
meas tran clock_span trig v(xdut.clk) val=$&clock_half td=$&settle rise=1 targ v(xdut.clk) val=$&clock_half td=$&settle rise=31
let clock_period = clock_span/30
let fclk_mhz = 1/clock_period/1e6

* Take the worst peak to peak of eight single clock periods over the last 4 us
* The loop at this tolerance settles a few millivolts away from the snapshot, which was made at
* 5e-4, so each period has the straight line through its two ends taken out before its peak to
* peak. The worst period without that correction is printed too.
let window_index = 0
let ripple_worst = 0
let ripple_raw_worst = 0
repeat 8
  let window_start = settle + window_index*0.5u
  let window_end = window_start + clock_period
  meas tran window_first find v(vout) at=$&window_start
  meas tran window_last find v(vout) at=$&window_end
  let window_slope = (window_last - window_first)/clock_period
  let vout_detrended = v(vout) - window_slope*time
  meas tran window_pp pp vout_detrended from=$&window_start to=$&window_end
  meas tran window_raw_pp pp v(vout) from=$&window_start to=$&window_end
  let ripple_worst = (window_pp gt ripple_worst)*window_pp + (window_pp le ripple_worst)*ripple_worst
  let ripple_raw_worst = (window_raw_pp gt ripple_raw_worst)*window_raw_pp + (window_raw_pp le ripple_raw_worst)*ripple_raw_worst
  let window_index = window_index + 1
end
let ripple_mv = 1000*ripple_worst/vout_in_range
let ripple_raw_mv = 1000*ripple_raw_worst

* Peak to peak over the whole span, settling included
meas tran span_pp pp v(vout) from=$&settle to=$&span_end
let span_pp_mv = 1000*span_pp
print ripple_mv ripple_raw_mv span_pp_mv fclk_mhz

* Write the curve vectors when asked
if waves > 0
  set filetype=ascii
  write ripple_waves.raw vout xdut.clk
end

* Device stress, with the last 4 us counted as settled
.include ../build/stress/ripple.inc

rusage time traniter tranpoints
.endc
.end
