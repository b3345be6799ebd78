Comparator offset, kickback and idle current through the real source impedances
.include ../blocks/bias.spice
.include ../blocks/comp.spice

* supplies, the bias block on its own VDD18 source
vvdda vdda_src 0 pwl(0 0 1u 0 11u {vdd})
rvdda vdda_src vdda 10
vvdd18 vdd18_src 0 {vdd18}
rvdd18 vdd18_src vdd18 10
vvdd18b vdd18b_src 0 {vdd18}
rvdd18b vdd18b_src vdd18b 10

* VREF on vinn, a ramp around it on vinp through the divider tap impedance
vvref vref_src 0 1.2
rvref vref_src vref 10k
vvfb vfb_src 0 pwl(0 1.19 20u 1.19 180u 1.21 340u 1.19 350u 1.19)
rvfb vfb_src vfb 510k
cvfb vfb 0 0.4p

* strobe from a logic buffer, 1 us high every 2 us from 20 us
vstrobe strobe_src 0 pulse(0 {vdd18} 20.5u 0.1n 0.1n 1u 2u)
rstrobe strobe_src strobe 500

* bias, comparator and the logic input it drives
xbias vdda vdd18b vref ib_ctl ib_drv ib_dac ib_comp ready 0 bias
xdut vdd18 vfb vref strobe ib_comp out 0 comp
cout out 0 5f
xlctl ib_ctl ib_ctl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
xldrv ib_drv ib_drv vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xldac ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
cready ready 0 5f

* Gear integration, because trapezoidal ringing corrupts the supply current
.option method=gear

.control
set num_threads=1
save vfb vfb_src vref vref_src out strobe vvdd18#branch xdut.lo_p xdut.lo_n xdut.lx xdut.ly
tran 1n 350u 0 2n

* find the flips on the rising and the falling ramp
let half18 = 0.5*vecmax(v(strobe))
let vdiff = v(vfb_src) - v(vref_src)
meas tran vin_up find vdiff when v(out)=half18 rise=1 td=21u
meas tran vin_down find vdiff when v(out)=half18 fall=1 td=181u
let offset_mv = 1000*(vin_up + vin_down)/2
let hysteresis_mv = 1000*(vin_up - vin_down)

* disturbance of both inputs against their sources
let dvfb = abs(v(vfb) - v(vfb_src))
let dvref = abs(v(vref) - v(vref_src))
meas tran kick_fb max dvfb from=21u to=340u
meas tran kick_ref max dvref from=21u to=340u
let kickback_mv = 1000*kick_fb
let kickback_ref_mv = 1000*kick_ref

* highest latch node, against the 1.95 V rating
meas tran peak_lo_p max v(xdut.lo_p) from=21u to=340u
meas tran peak_lo_n max v(xdut.lo_n) from=21u to=340u
meas tran peak_lx max v(xdut.lx) from=21u to=340u
meas tran peak_ly max v(xdut.ly) from=21u to=340u
let latch_peak_v = max(max(peak_lo_p, peak_lo_n), max(peak_lx, peak_ly))

* supply current over one strobe-low phase
meas tran idd_idle avg vvdd18#branch from=339.5u to=340.4u
meas tran idd_avg avg vvdd18#branch from=100u to=300u
let idle_ua = -idd_idle/1u
let avg_ua = -idd_avg/1u
print offset_mv hysteresis_mv kickback_mv kickback_ref_mv idle_ua avg_ua latch_peak_v
.endc
.end
