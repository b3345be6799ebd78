Comparator threshold by bisection through the real source impedances

* Supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 10
vvdd18 vdd18_source 0 {vdd18}
rvdd18 vdd18_source vdd18 10

* VREF on vinn, the divider tap on vinp through its Thevenin resistance and the tap load
vvref vref_source 0 1.2
rvref vref_source vref 10k
vvfb vfb_source 0 1.2
rvfb vfb_source vfb 510k
cvfb vfb 0 0.4p

* One strobe from a logic buffer, 20 ns after the operating point
vstrobe strobe_source 0 pulse(0 {vdd18} 20n 0.1n 0.1n 0.4u 10u)
rstrobe strobe_source strobe 500

* Bias, comparator and the logic input it drives
xbias vdda vdd18 vref ib_ctl ib_drv ib_dac ib_comp ready run 0 bias
xdut vdd18 vfb vref strobe ib_comp 0 out 0 comp
cout out 0 5f
xlctl ib_ctl ib_ctl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
xldrv ib_drv ib_drv vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xldac ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
cready ready 0 5f

* Gear integration, because trapezoidal ringing corrupts the latch nodes
.option method=gear

* Start every operating point with gmin stepping. Plain Newton fails on this circuit at
* every corner and only costs time before the same fallback.
.option noopiter

.csparam vdd18_level={vdd18}

.control
set num_threads=1
let half18 = vdd18_level/2

* Halve the window around VREF ten times, one decision from the operating point each
* out is high when vfb is above vref. The window spans +/-10 mV, about seven sigma.
* The held decision is read 0.1 us after the strobe rises. With 10 uV at the input it
* settles within 15 ns at tt, ss_cold and ff_hot. The circuit sits at its operating point
* until the strobe, so an earlier strobe only drops idle time points.
set low = -10m
set high = 10m
let trial = 0
while trial < 10
  let middle = ($low + $high)/2
  let level = 1.2 + middle
  alter vvfb dc = $&level
  tran 2n 0.12u
  let decision = v(out)[length(out) - 1]
  if decision > half18
    set high = "$&middle"
  else
    set low = "$&middle"
  end
  let trial = trial + 1
end
let threshold_mv = 1000*($low + $high)/2
let window_edge_mv = 10
print threshold_mv window_edge_mv
.endc
.end
