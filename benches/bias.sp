Bias start-up, currents, ready threshold and reference loop margin
.include ../blocks/bias.spice

* supplies, ramped VDDA with a threshold sweep after start-up
vvdda vdda_src 0 pwl(0 0 1u 0 11u {vdd} 60u {vdd} 100u 2.5 140u {vdd} 150u {vdd})
rvdda vdda_src vdda 10
vvload vload_src 0 pwl(0 0 1u 0 11u {vdd} 60u {vdd} 100u 2.5 140u {vdd} 150u {vdd})
rvload vload_src vload 10
vvdd18 vdd18_src 0 pwl(0 0 0.5u {vdd18})
rvdd18 vdd18_src vdd18 10
vvdd18l vdd18l_src 0 pwl(0 0 0.5u {vdd18})
rvdd18l vdd18l_src vdd18l 10
vvref vref_src 0 1.2
rvref vref_src vref 10k

* block under test
xdut vdda vdd18 vref ib_ctl ib_drv ib_dac ib_comp ready run 0 bias

* consumer diodes with ammeters
vmctl dctl ib_ctl 0
xpctl dctl dctl vload vload sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
vmdrv ddrv ib_drv 0
xpdrv ddrv ddrv vload vload sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
vmdac ddac ib_dac 0
xpdac ddac ddac vload vload sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
vmcomp dcomp ib_comp 0
xpcomp dcomp dcomp vdd18l vdd18l sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
cready ready 0 5f

* loop copy opened at the amplifier gate
vsup vsup_src 0 {vdd}
rsup vsup_src vsup 10
vsup18 vsup18_src 0 {vdd18}
rsup18 vsup18_src vsup18 10
vref2 vref2_src 0 1.2
rref2 vref2_src vref2 10k
xloop vsup vsup18 vref2 lctl ldrv ldac lcomp lready lrun lvr lfb lvb lvb lngc lngc 0 bias_core
vinj lfb lvr dc 0 ac 1
xlctl lctl lctl vsup vsup sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
xldrv ldrv ldrv vsup vsup sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xldac ldac ldac vsup vsup sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
xlcomp lcomp lcomp vsup18 vsup18 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
clready lready 0 5f

* CTAT loop copy cut between its amplifier's output and the gates and Miller capacitor that it drives
* The loop gain comes from a voltage and a current injection at the cut (Middlebrook's double
* injection), because the cut is loaded on both sides.
xloopc vsup vsup18 vref2 cctl cdrv cdac ccomp cready crun cvr cvr cvb cvb cngc cngg 0 bias_core
vinjc cngg cngc dc 0 ac 0
iinjc 0 cngg dc 0 ac 0
xcctl cctl cctl vsup vsup sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
xcdrv cdrv cdrv vsup vsup sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xcdac cdac cdac vsup vsup sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
xccomp ccomp ccomp vsup18 vsup18 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
ccready cready 0 5f

* Gear integration, because trapezoidal ringing corrupts the ammeter currents
.option method=gear

.control
set num_threads=1
save lvr lfb cngc cngg vinjc#branch

* measure the loop gain at the amplifier gate
ac dec 20 1 1e9
let loopgain = -v(lvr)/v(lfb)
let gain_db = db(loopgain)
let phase_deg = 180/pi*cph(loopgain)
meas ac dc_gain_db find gain_db at=1
meas ac ugf_hz when gain_db=0
meas ac phase_ugf find phase_deg when gain_db=0
let phase_margin_deg = 180 + phase_ugf
let loop_dc_gain_db = dc_gain_db
let loop_ugf_mhz = ugf_hz/1e6
print phase_margin_deg loop_dc_gain_db loop_ugf_mhz

* measure the CTAT loop gain, voltage injection then current injection
alter vinj acmag=0
alter vinjc acmag=1
ac dec 20 1 1e9
let ctat_tv = -v(cngc)/v(cngg)
set voltage_run = $curplot
alter vinjc acmag=0
alter iinjc acmag=1
ac dec 20 1 1e9
let ctat_ti = i(vinjc)/(1 - i(vinjc))
let ctat_tv = {$voltage_run}.ctat_tv
let ctat_loopgain = (ctat_tv*ctat_ti - 1)/(ctat_tv + ctat_ti + 2)
let ctat_gain_db = db(ctat_loopgain)
let ctat_phase_deg = 180/pi*cph(ctat_loopgain)
meas ac ctat_dc_gain_db find ctat_gain_db at=1
meas ac ctat_ugf_hz when ctat_gain_db=0
meas ac ctat_phase_ugf find ctat_phase_deg when ctat_gain_db=0
let ctat_phase_margin_deg = 180 + ctat_phase_ugf
let ctat_ugf_mhz = ctat_ugf_hz/1e6
print ctat_phase_margin_deg ctat_dc_gain_db ctat_ugf_mhz

* power up and sweep VDDA
save vdda vdd18 ready vmctl#branch vmdrv#branch vmdac#branch vmcomp#branch vvdda#branch vvdd18#branch
tran 20n 150u 0 100n
let half18 = 0.5*v(vdd18)[length(v(vdd18))-1]
meas tran ictl_final avg vmctl#branch from=50u to=60u
meas tran idrv_final avg vmdrv#branch from=50u to=60u
meas tran idac_final avg vmdac#branch from=50u to=60u
meas tran icomp_final avg vmcomp#branch from=50u to=60u
meas tran idda_final avg vvdda#branch from=50u to=60u
meas tran idd18_final avg vvdd18#branch from=50u to=60u
let ictl90 = 0.9*ictl_final
meas tran t90 when vmctl#branch=ictl90 rise=1
let idac90 = 0.9*idac_final
meas tran tdac90 when vmdac#branch=idac90 rise=1
meas tran tready when v(ready)=half18 rise=1
meas tran vdda_ready_ramp find v(vdda) when v(ready)=half18 rise=1
meas tran vdda_ready_fall find v(vdda) when v(ready)=half18 fall=1
meas tran vdda_ready_rise find v(vdda) when v(ready)=half18 rise=2
meas tran t28 when v(vdda)=2.8 rise=1
meas tran ready_early_v max v(ready) from=1u to=t28
* The later of the controller tail from the VREF/R_u loop and the DAC reference from the CTAT loop
let ctl_startup_us = (t90 - 1u)/1u
let dac_startup_us = (tdac90 - 1u)/1u
let startup_us = max(ctl_startup_us, dac_startup_us)
let ready_us = (tready - 1u)/1u
let ictl_ua = ictl_final/1u
let idrv_ua = idrv_final/1u
let idac_ua = idac_final/1u
let icomp_ua = icomp_final/1u
let idda_ua = -idda_final/1u
let idd18_ua = -idd18_final/1u
let ready_rise_v = vdda_ready_rise
let ready_fall_v = vdda_ready_fall
let ready_ramp_v = vdda_ready_ramp
print startup_us ctl_startup_us dac_startup_us ready_us
print ictl_ua idrv_ua idac_ua icomp_ua idda_ua idd18_ua
print ready_rise_v ready_fall_v ready_ramp_v ready_early_v
.endc
.end
