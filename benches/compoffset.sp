Comparator offset, kickback, idle current and device voltages through the real source impedances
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
vvfb vfb_src 0 pwl(0 1.194 20u 1.194 116u 1.206 212u 1.194 214u 1.194)
rvfb vfb_src vfb 510k
cvfb vfb 0 0.4p

* strobe from a logic buffer, 1 us high every 2 us from 20 us
* The strobe stays low after DONE, as the search holds it.
vstrobe strobe_pulse 0 pulse(0 {vdd18} 20.5u 0.1n 0.1n 1u 2u)
bstrobe strobe_src 0 v={time < 214u ? v(strobe_pulse) : 0}
rstrobe strobe_src strobe 500

* DONE from a logic buffer after the last decision, to power the comparator down
vdone done_src 0 pwl(0 0 214u 0 214.1u {vdd18})
rdone done_src done 500

* bias, comparator and the logic input it drives
xbias vdda vdd18b vref ib_ctl ib_drv ib_dac ib_comp ready run 0 bias
xdut vdd18 vfb vref strobe ib_comp done out 0 comp
cout out 0 5f
xlctl ib_ctl ib_ctl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
xldrv ib_drv ib_drv vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xldac ib_dac ib_dac vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
cready ready 0 5f

* Gear integration, because trapezoidal ringing corrupts the supply current
.option method=gear

.control
set num_threads=1

* list the 1.8 V devices and save their terminal voltages
set nfets = ( xnbias xntail1a xntail1b xntail2 xn1inp xn1inn xn2inp xn2inn xnclk1 xnclk2 xnclk3 xnclk4 )
set nfets = ( $nfets xnlatch_tail xnlatch_p xnlatch_n xnregen_p xnregen_n xnset xnreset )
set nfets = ( $nfets xnsr_q xnsr_qb xnsr_set xnsr_reset xnbuf xnoff )
set pfets = ( xpbias xpcopy xpclk1 xpclk2 xpclk3 xpclk4 xpregen_p xpregen_n xpreset_p xpreset_n )
set pfets = ( $pfets xpset xpreset xpsr_q xpsr_qb xpbuf xphead )
save vfb vfb_src vref vref_src out strobe vvdd18#branch
foreach dev $nfets
  save @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vbs]
end
foreach dev $pfets
  save @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vbs]
end

tran 1n 221u 0 2n

* find the flips on the rising and the falling ramp
let half18 = 0.5*vecmax(v(strobe))
let vdiff = v(vfb_src) - v(vref_src)
meas tran vin_up find vdiff when v(out)=half18 rise=1 td=21u
meas tran vin_down find vdiff when v(out)=half18 fall=1 td=117u
let offset_mv = 1000*(vin_up + vin_down)/2
let hysteresis_mv = 1000*(vin_up - vin_down)

* delay from the strobe edge to out at the two flips, the smallest inputs
meas tran out_up when v(out)=half18 rise=1 td=21u
meas tran out_down when v(out)=half18 fall=1 td=117u
let strobe_up = 20.5u + 2u*floor((out_up - 20.5u)/2u)
let strobe_down = 20.5u + 2u*floor((out_down - 20.5u)/2u)
let decision_up_ns = (out_up - strobe_up)/1n
let decision_down_ns = (out_down - strobe_down)/1n

* disturbance of both inputs against their sources
let dvfb = abs(v(vfb) - v(vfb_src))
let dvref = abs(v(vref) - v(vref_src))
meas tran kick_fb max dvfb from=21u to=212u
meas tran kick_ref max dvref from=21u to=212u
let kickback_mv = 1000*kick_fb
let kickback_ref_mv = 1000*kick_ref

* largest voltage across any terminal pair of any 1.8 V device
let device_max_v = 0
set worst_device = none
foreach dev $nfets
  let vds = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds]
  let vgs = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vgs]
  let vbs = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vbs]
  foreach pair vds vgs vbs vgs-vds vbs-vds vbs-vgs
    let across = vecmax(abs($pair))
    if across > device_max_v
      let device_max_v = across
      set worst_device = $dev
    end
  end
end
foreach dev $pfets
  let vds = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds]
  let vgs = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vgs]
  let vbs = @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vbs]
  foreach pair vds vgs vbs vgs-vds vbs-vds vbs-vgs
    let across = vecmax(abs($pair))
    if across > device_max_v
      let device_max_v = across
      set worst_device = $dev
    end
  end
end
echo worst device $worst_device

* supply current over one strobe-low phase
meas tran idd_idle avg vvdd18#branch from=211.5u to=212.4u
meas tran idd_avg avg vvdd18#branch from=30u to=210u
let idle_ua = -idd_idle/1u
let avg_ua = -idd_avg/1u

* supply current powered down, from 5 us after DONE
meas tran idd_down avg vvdd18#branch from=219u to=221u
let powerdown_ua = -idd_down/1u
print offset_mv hysteresis_mv decision_up_ns decision_down_ns kickback_mv kickback_ref_mv idle_ua avg_ua powerdown_ua device_max_v
.endc
.end
