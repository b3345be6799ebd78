VCO frequency at four control currents

* Supply with a power-up ramp
vsup vsup 0 pwl(0 0 0.3u {vdd})
rsup vsup vdda 10
vhalf vhalf 0 {vdd/2}

* Control current behind a high source impedance
iin 0 ictl dc 4u
rin ictl 0 100meg

* The ring is held until 0.4 us, after the supply is up, as the bias block's run flag holds it
vrun run 0 pwl(0 0 0.4u 0 0.41u {vdd})
xdut vdda ictl run clk 0 vco

* Pump clock input and its wiring
cclk_in clk 0 10f
cw_clk clk 0 40f

.control
set num_threads=1
save clk vhalf

* Ten periods after 1 us at each current
* A failed measure keeps its old value, so both edges are cleared before every run.
* Each run opens a new plot, so the clocks are kept in shell variables.
alter iin dc = 9u
tran 1n 2.3u
let t1 = 0
let t2 = 0
meas tran t1 when v(clk)=v(vhalf) rise=1 td=1u
meas tran t2 when v(clk)=v(vhalf) rise=11 td=1u
let f9_mhz = 10/(t2 - t1)/1e6*(t1 gt 0)*(t2 gt t1)
print f9_mhz
set f9 = "$&f9_mhz"

* End each further run eleven periods after 1 us at a clock 15 % below the measured one
* scaled by the current. The clock grows 1 to 5 % less than the current at every corner,
* and the idle time after the last edge was a quarter of the deck. A run that ends early
* gives a zero clock, which stops the bench.
alter iin dc = 16u
let stop = 1u + 11/(0.85*$f9*1e6*16/9)
tran 0.5n $&stop
let t1 = 0
let t2 = 0
meas tran t1 when v(clk)=v(vhalf) rise=1 td=1u
meas tran t2 when v(clk)=v(vhalf) rise=11 td=1u
let f16_mhz = 10/(t2 - t1)/1e6*(t1 gt 0)*(t2 gt t1)
print f16_mhz
set f16 = "$&f16_mhz"

alter iin dc = 30u
let stop = 1u + 11/(0.85*$f16*1e6*30/16)
tran 0.25n $&stop
let t1 = 0
let t2 = 0
meas tran t1 when v(clk)=v(vhalf) rise=1 td=1u
meas tran t2 when v(clk)=v(vhalf) rise=11 td=1u
let f30_mhz = 10/(t2 - t1)/1e6*(t1 gt 0)*(t2 gt t1)
print f30_mhz

alter iin dc = 4u
let stop = 1u + 11/(0.85*$f9*1e6*4/9)
tran 2n $&stop
let t1 = 0
let t2 = 0
meas tran t1 when v(clk)=v(vhalf) rise=1 td=1u
meas tran t2 when v(clk)=v(vhalf) rise=11 td=1u
let f4_mhz = 10/(t2 - t1)/1e6*(t1 gt 0)*(t2 gt t1)
print f4_mhz
.endc
.end
