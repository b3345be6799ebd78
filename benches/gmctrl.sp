Controller transconductance and output range

.include ../blocks/gmctrl.spice
.include ../blocks/vco.spice

vsup vdda 0 {vdd}

* Reference behind its source impedance
vrefsrc vrefsrc 0 1.2
rref vrefsrc vref 10k

* Divider tap behind its Thevenin resistance
vfbsrc vfbsrc 0 1.2
rfb vfbsrc vfb 510k

* Bias sink from the bias block
isink ib_ctl 0 2.5u
rsink ib_ctl 0 100meg

* Output through an ammeter into the VCO input, with offset and trim current
xdut vdda vref vfb ib_ctl iout 0 gmctrl
vmeter iout ictl 0
ioff 0 ictl 6.5u
roff ictl 0 100meg
vsupv vddv 0 {vdd}
xvco vddv ictl vddv clk 0 vco
xcl clk 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Second copy with its output held at a set voltage
vsup2 vdda2 0 {vdd}
rref2 vrefsrc vref2 10k
rfb2 vfbsrc vfb2 510k
isink2 ib_ctl2 0 2.5u
rsink2 ib_ctl2 0 100meg
xdut2 vdda2 vref2 vfb2 ib_ctl2 out2 0 gmctrl
rout2 out2 hold 1k
vhold hold 0 0.6

.control
set num_threads=1
save vfb ictl i(vmeter) i(vsup) vfb2 i(vhold)

* Sweep the tap across the reference into the VCO input
dc vfbsrc 0.8 1.6 2m
let gm = -deriv(i(vmeter))
meas dc gm_at_balance find gm when v(vfb)=1.2
meas dc ioffset find i(vmeter) when v(vfb)=1.2
meas dc isupply find i(vsup) when v(vfb)=1.2
meas dc vctl_balance find v(ictl) when v(vfb)=1.2
let gm_us = gm_at_balance*1e6
let ioffset_ua = ioffset*1e6
let idd_ua = -isupply*1e6
print gm_us ioffset_ua idd_ua vctl_balance

* Repeat with the output held at both ends of its range
alter vhold dc = 0.6
dc vfbsrc 0.8 1.6 2m
let gm2 = -deriv(i(vhold))
meas dc gm_low find gm2 when v(vfb2)=1.2
meas dc isat_pos_low find i(vhold) at=0.8
meas dc isat_neg_low find i(vhold) at=1.6
let gm_0v6_us = gm_low*1e6
let isat_pos_ua = isat_pos_low*1e6
let isat_neg_ua = isat_neg_low*1e6
print gm_0v6_us isat_pos_ua isat_neg_ua
alter vhold dc = 1.3
dc vfbsrc 0.8 1.6 2m
let gm3 = -deriv(i(vhold))
meas dc gm_high find gm3 when v(vfb2)=1.2
meas dc isat_pos_high find i(vhold) at=0.8
meas dc isat_neg_high find i(vhold) at=1.6
let gm_1v3_us = gm_high*1e6
let isat_pos_1v3_ua = isat_pos_high*1e6
let isat_neg_1v3_ua = isat_neg_high*1e6
print gm_1v3_us isat_pos_1v3_ua isat_neg_1v3_ua
.endc
.end
