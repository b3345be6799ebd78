Regulation loop clock on transistors at the fixture's code
.include ../loop_fixture.inc

vref vref_source 0 1.2

* Tolerance from the study in the model note, without device bypass
.param reltol_run=2e-3
.csparam reltol_run={reltol_run}
.options bypass=0

.csparam vdda_level={vdd}
.csparam code_used={code}

.control
set num_threads=1
option reltol=$&reltol_run
save vout xdut.clk
tran 1n 11.5u

* Void the run when VOUT leaves 7 V to 9 V
* Dividing by zero stops ngspice with an error, so a runaway can never give a clock.
meas tran vout_highest max v(vout)
meas tran vout_lowest min v(vout)
let vout_in_range = (vout_highest lt 9)*(vout_lowest gt 7)

* Clock over two spans of 30 periods after 6 us
let clock_half = vdda_level/2
meas tran early_span trig v(xdut.clk) val=$&clock_half td=6u rise=1 targ v(xdut.clk) val=$&clock_half td=6u rise=31
meas tran late_span trig v(xdut.clk) val=$&clock_half td=6u rise=31 targ v(xdut.clk) val=$&clock_half td=6u rise=61
meas tran late_start when v(xdut.clk)=$&clock_half td=6u rise=31
meas tran late_end when v(xdut.clk)=$&clock_half td=6u rise=61
meas tran vout_late avg v(vout) from=late_start to=late_end
let fclk_early_mhz = 30/early_span/1e6
let fclk_late_mhz = 30/late_span/1e6/vout_in_range
let vout_late_v = vout_late
let code = code_used
print fclk_early_mhz fclk_late_mhz vout_late_v code
rusage time traniter tranpoints
.endc
.end
