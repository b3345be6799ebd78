VCO frequency against control current

.include ../blocks/vco.spice

* Supply with a power-up ramp
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vdda 10
vhalf vhalf 0 {vdd/2}

* Control current behind a high source impedance
iin 0 ictl dc 6.5u
rin ictl 0 100meg

* The ring is held until 1.2 us, after the supply is up, as the bias block's run flag holds it
vrun run 0 pwl(0 0 1.2u 0 1.21u {vdd})
xdut vdda ictl run clk 0 vco

* Pump clock input and its wiring
xcl clk 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cw_clk clk 0 20f ; wire load estimate

.control
set num_threads=1
save clk vhalf ictl i(vsup) xdut.rb

* Run at 2 uA, ten periods after start-up
alter iin dc = 2u
tran 5n 14u
let t1 = 0
let t2 = 0
meas tran t1 when v(clk)=v(vhalf) rise=1 td=2u
meas tran t2 when v(clk)=v(vhalf) rise=11 td=2u
let f2_mhz = 0
if t1 > 0 & t2 > t1
  let f2_mhz = 10/(t2-t1)/1e6
end
print f2_mhz
let vctl2_v = v(ictl)[length(ictl)-1]
print vctl2_v
set f2_mhz = "$&f2_mhz"

* Run at 6 uA, ten periods after start-up
alter iin dc = 6u
tran 0.625n 3.5u
let t1 = 0
let t2 = 0
meas tran t1 when v(clk)=v(vhalf) rise=1 td=2u
meas tran t2 when v(clk)=v(vhalf) rise=11 td=2u
let f6_mhz = 0
if t1 > 0 & t2 > t1
  let f6_mhz = 10/(t2-t1)/1e6
end
print f6_mhz
set f6_mhz = "$&f6_mhz"

* Run at 6.5 uA, ten periods after start-up
alter iin dc = 6.5u
tran 0.625n 3.5u
let t1 = 0
let t2 = 0
meas tran t1 when v(clk)=v(vhalf) rise=1 td=2u
meas tran t2 when v(clk)=v(vhalf) rise=11 td=2u
let f6p5_mhz = 0
if t1 > 0 & t2 > t1
  let f6p5_mhz = 10/(t2-t1)/1e6
end
print f6p5_mhz
meas tran vclk avg v(clk) from=t1 to=t2
meas tran isup avg i(vsup) from=t1 to=t2
let duty_pct = 100*vclk/(2*v(vhalf)[0])
let idd_ua = -isup*1e6
let vctl_v = v(ictl)[length(ictl)-1]
print duty_pct idd_ua vctl_v
set f6p5_mhz = "$&f6p5_mhz"

* Run at 7 uA, ten periods after start-up
alter iin dc = 7u
tran 0.556n 3.33u
let t1 = 0
let t2 = 0
meas tran t1 when v(clk)=v(vhalf) rise=1 td=2u
meas tran t2 when v(clk)=v(vhalf) rise=11 td=2u
let f7_mhz = 0
if t1 > 0 & t2 > t1
  let f7_mhz = 10/(t2-t1)/1e6
end
print f7_mhz
set f7_mhz = "$&f7_mhz"

* Run at 15 uA, ten periods after start-up
alter iin dc = 15u
tran 0.278n 2.67u
let t1 = 0
let t2 = 0
meas tran t1 when v(clk)=v(vhalf) rise=1 td=2u
meas tran t2 when v(clk)=v(vhalf) rise=11 td=2u
let f15_mhz = 0
if t1 > 0 & t2 > t1
  let f15_mhz = 10/(t2-t1)/1e6
end
print f15_mhz
set f15_mhz = "$&f15_mhz"

* Run at 27 uA, ten periods after start-up
alter iin dc = 27u
tran 0.167n 2.4u
let t1 = 0
let t2 = 0
meas tran t1 when v(clk)=v(vhalf) rise=1 td=2u
meas tran t2 when v(clk)=v(vhalf) rise=11 td=2u
let f27_mhz = 0
if t1 > 0 & t2 > t1
  let f27_mhz = 10/(t2-t1)/1e6
end
print f27_mhz
meas tran isup27 avg i(vsup) from=t1 to=t2
meas tran rbmax max v(xdut.rb) from=t1 to=t2
let idd27_ua = -isup27*1e6
let rb_over_v = rbmax - 2*v(vhalf)[0]
let vctl27_v = v(ictl)[length(ictl)-1]
print vctl27_v idd27_ua rb_over_v
set f27_mhz = "$&f27_mhz"

* Slope at 6.5 uA
let kico_mhz_per_ua = $f7_mhz - $f6_mhz
print kico_mhz_per_ua
.endc
.end
