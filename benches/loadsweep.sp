ORIVA regulation at a set output load
.include loop_fixture.inc

vref vref_source 0 1.2

* Tolerance from the loop note
* Halving 1e-3 moved the settled levels of the step testbench by 5 to 10 mV at ss_cold,
* a tenth of the output band, and a load step of 1 uA moves VOUT by about 50 mV.
.param reltol_run=1e-3
.csparam reltol_run={reltol_run}
.options bypass=0

.csparam clock_half={vdd/2}
.csparam load_ohm={load_ohm}

.control
set num_threads=1
option reltol=$&reltol_run
save vout xdut.clk
tran 5n 40u

* Void the run when VOUT leaves 6 V to 10 V
* A false solution of the kit's res_xhigh_po model can send the loop to hundreds of volts.
* The band is wider than in the other loop testbenches, because an unregulated light load
* may lift VOUT above 9 V. Dividing by zero stops ngspice with an error.
meas tran vout_highest max v(vout)
meas tran vout_lowest min v(vout)
let vout_in_range = (vout_highest lt 10)*(vout_lowest gt 6)
let range_check = 1/vout_in_range

* Settled output over the last 5 us, and its drift from the 5 us before
meas tran vout_late avg v(vout) from=35u to=40u
meas tran vout_early avg v(vout) from=30u to=35u
let vout_v = vout_late
let vout_error_mv = 1000*(vout_late - 8.0)
let drift_mv = 1000*(vout_late - vout_early)
let load_ua = 1e6*vout_late/load_ohm

* Time five clock periods after 30 us, in two halves
* A clock that stops or comes in bursts misses an edge or gives unequal halves. The edge
* measures may fail, so each starts from zero.
let edge_first = 0
let edge_middle = 0
let edge_last = 0
meas tran edge_first when v(xdut.clk)=$&clock_half rise=1 td=30u
meas tran edge_middle when v(xdut.clk)=$&clock_half rise=3 td=30u
meas tran edge_last when v(xdut.clk)=$&clock_half rise=5 td=30u
let clock_edges = (edge_first gt 0)*(edge_middle gt edge_first)*(edge_last gt edge_middle)
let fclk_mhz = 0
let period_spread_pct = 100
if clock_edges > 0
  let fclk_mhz = 4/(edge_last - edge_first)/1e6
  let half_first = edge_middle - edge_first
  let half_second = edge_last - edge_middle
  let period_spread_pct = 100*abs(half_second - half_first)/half_first
end

* Regulated when VOUT is in the output band and the clock runs evenly
let in_band = abs(vout_error_mv) le 100
let clock_even = (clock_edges gt 0)*(period_spread_pct lt 10)
let regulated = in_band*clock_even
print load_ua vout_v vout_error_mv drift_mv fclk_mhz period_spread_pct regulated
rusage time traniter tranpoints
.endc
.end
