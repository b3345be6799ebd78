ORIVA output ripple after the filter
.include loop_fixture.inc

vref vref_source 0 1.2

* A relative tolerance of 1e-4, because at the default the numerical noise alone reads 0.1 mV on 8 V
.options reltol=1e-4

.csparam vdda_level={vdd}

.control
set num_threads=1
save vout xdut.clk
tran 0.5n 34u

* Peak to peak over the last 4 us, at least 30 pump periods
meas tran ripple_pp pp v(vout) from=30u to=34u
let ripple_mv = ripple_pp*1000
let clock_half = vdda_level/2
meas tran clock_span trig v(xdut.clk) val=$&clock_half td=30u rise=1 targ v(xdut.clk) val=$&clock_half td=30u rise=31
let periods_in_window = 30*4u/clock_span
let fclk_mhz = 30/clock_span/1e6
print ripple_mv periods_in_window fclk_mhz
.endc
.end
