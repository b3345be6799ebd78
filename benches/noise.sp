ORIVA output noise, .noise estimate around the settled loop
.include ../blocks/bias.spice
.include ../blocks/gmctrl.spice
.include ../blocks/tdac.spice
.include ../blocks/vco.spice
.include ../blocks/drvreg.spice
.include ../blocks/filter.spice
.include ../blocks/divider.spice
.include ../blocks/comp.spice

* This is an estimate from .noise, which sees the loop only as linearised at its settled
* point. The pump and the VCO are clocked, so they are replaced by a linear stand-in
* below. Every other block is the schematic with its own device and resistor noise.

.param vdd18=1.8

* Pick the code that calibration reaches at this supply's corner, as in the loop fixture
.param code={vdd < 3.15 ? 23 : (vdd > 3.45 ? 9 : 12)}
.param code4={floor(code/16)} code3={floor(code/8)-2*floor(code/16)} code2={floor(code/4)-2*floor(code/8)}
.param code1={floor(code/2)-2*floor(code/4)} code0={code-2*floor(code/2)}

* Supplies and reference
* The supplies and VREF are noiseless bench sources. VREF keeps its 10 kOhm source
* impedance, whose noise is part of the estimate.
vdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvdd18 vdd18_source 0 {vdd18}
rvdd18 vdd18_source vdd18 1
vref vref_source 0 1.2 ac 1
rvref vref_source vref 10k

* Fixed code with DONE high and the strobe idle
vtrim4 trim4_source 0 {code4*vdd18}
vtrim3 trim3_source 0 {code3*vdd18}
vtrim2 trim2_source 0 {code2*vdd18}
vtrim1 trim1_source 0 {code1*vdd18}
vtrim0 trim0_source 0 {code0*vdd18}
vdone done_source 0 {vdd18}
vstrobe strobe_source 0 0
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
rdone done_source done 1k
rstrobe strobe_source strobe 1k

* Blocks around the loop
xbias vdda vdd18 vref ib_ctl ib_drv ib_dac ib_comp ready run 0 bias
xdrvreg vdda vref ib_drv vdrv 0 drvreg
xgmctrl vdda vref vfb ib_ctl ictl 0 gmctrl
xtdac vdda vdd18 ib_dac trim4 trim3 trim2 trim1 trim0 done ictl 0 tdac
xcomp vdd18 vfb vref strobe ib_comp done cmp 0 comp
xfilter vpump vout 0 filter
xdivider vout_divider vfb 0 divider

* Meter the VCO input and the divider current
vctl_meter ictl ictl_vco 0
vdivider_meter vout vout_divider 0
* The ring's start hold is released (run at VDDA), as it is in operation: this bench linearises the loop
* at its operating point, which with the bias block's run flag here took four times as long (VCO note).
xvco vdda ictl_vco vdda clk 0 vco

* Output load, 10 uA at 8.00 V
rload vout 0 800k

* Pump clock input and wire loads
xclk_load clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
cw_clk clk 0 40f ; wire load estimate
cw_ictl ictl 0 30f ; wire load estimate
cw_vdrv vdrv 0 100f ; wire load estimate
cw_vpump vpump 0 60f ; wire load estimate
cw_vout vout 0 60f ; wire load estimate
cw_vfb vfb 0 30f ; wire load estimate
ccmp cmp 0 20f
cready ready 0 20f

* Pump and VCO stand-in
* The pump is a Thevenin source of (VDDA - Vd) + N (alpha vdrv - Vd) behind R_o = N/(f C),
* so it delivers (V_oc - vpump) f C/N. Its small-signal form is the pump gain
* (V_oc - vpump) C/N from clock to current, beside R_o. alpha = 0.92 is the share of the
* 1 pF stage capacitor against about 90 fF of diode, well switch and wiring on each node,
* and Vd = 1.0 V is the diode drop at tt. The clock frequency is a straight line in the
* VCO input voltage, measured on the VCO copy below at the settled control current.
* The drivers draw N times the pump current from vdrv, plus 0.6 pF charged every period.
.param pump_stages=9 pump_c=1p pump_alpha=0.92 pump_vd=1.0 pump_switched_c=0.6p
* First guess of the line, replaced by the measured one
.param vco_v0=0.953 vco_f0=10.65e6 vco_slope=1.1e8
.func fclk(vc) {max(vco_f0 + vco_slope*(vc - vco_v0), 1e5)}
.func voc(va, vd) {va - pump_vd + pump_stages*(pump_alpha*vd - pump_vd)}
.func ipump(vc, vp, vd, va) {max(voc(va, vd) - vp, 0)*pump_c/pump_stages*fclk(vc)}
bpump 0 vpump_stand i = ipump(v(ictl_vco), v(vpump), v(vdrv), v(vdda))
vpump_meter vpump_stand vpump 0
bdrivers vdrv 0 i = pump_stages*ipump(v(ictl_vco), v(vpump), v(vdrv), v(vdda)) + pump_switched_c*v(vdrv)*fclk(v(ictl_vco))

* Pump noise
* Each Dickson stage is a switched capacitor, whose sampled kT/C noise below the clock is
* that of a resistor 1/(f C). Nine stages in series give 4kT/R_o as a current across R_o.
* A diode that ends its transfer in weak inversion leaves about kT/2C, so this is the
* larger of the two sizes. The noise of the clock edges and the VCO's jitter are not in it.
* rpump_noise is set to R_o after the operating point, and its current is copied into vpump.
vpump_noise pump_noise 0 0
rpump_noise pump_noise 0 1meg
fpump_noise 0 vpump vpump_noise 1

* Thermal noise of the res_xhigh_po resistors
* The kit's res_xhigh_po body is a voltage-dependent resistor, which this ngspice turns
* into a silent behavioural source (the kitnoise testbench reads 0.75 nV/rtHz from a
* 100 kOhm bar where res_high_po gives 20).
* Each string gets a noise current of its own resistance, set after the operating point
* for the divider legs, and from the drawn sizes for the filter's 16 MOhm bias string and
* the VCO's 2.2 MOhm leak. Their middle-plate ties are left out, because their noise
* reaches VOUT only through the stacked capacitors.
vupper_noise upper_noise 0 0
rupper_noise upper_noise 0 3.4meg
fupper_noise vout vfb vupper_noise 1
vlower_noise lower_noise 0 0
rlower_noise lower_noise 0 0.6meg
flower_noise vfb 0 vlower_noise 1
vstring_noise string_noise 0 0
rstring_noise string_noise 0 16meg
fstring_noise vout 0 vstring_noise 1
vleak_noise leak_noise 0 0
rleak_noise leak_noise 0 2.2meg
fleak_noise ictl_vco 0 vleak_noise 1

* VCO copy for its frequency line
* Its supply ramps, its run input releases the ring at 0.3 us, and the control current steps
* from the lower level to the upper one at 0.9 us.
vdda_copy vdda_copy 0 pwl(0 0 0.2u {vdd})
vrun_copy run_copy 0 pwl(0 0 0.3u 0 0.31u {vdd})
icopy 0 ictl_copy pwl(0 6u 0.9u 6u 0.92u 7u)
rcopy ictl_copy 0 100meg
xvco_copy vdda_copy ictl_copy run_copy clk_copy 0 vco
xclk_copy clk_copy 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
cw_clk_copy clk_copy 0 40f ; wire load estimate

.csparam clock_half={vdd/2}

* Output density for the datasheet curves (make curves), off in CI
.param waves=0
.csparam waves={waves}

.control
set num_threads=1
set sqrnoise

* Settle the loop on the first guess
op
let current_low = 0.92*i(vctl_meter)
let current_high = 1.08*i(vctl_meter)
set current_low = "$&current_low"
set current_high = "$&current_high"

* Measure the VCO copy 8 % either side of that control current
* The first 0.45 us are left for the ring to start, and 0.1 us after the step.
alter @icopy[pwl] = [ 0 $current_low 0.9u $current_low 0.92u $current_high ]
tran 0.5n 1.35u
meas tran low_start when v(clk_copy)=$&clock_half rise=1 td=0.45u
meas tran low_end when v(clk_copy)=$&clock_half rise=4 td=0.45u
meas tran high_start when v(clk_copy)=$&clock_half rise=1 td=1u
meas tran high_end when v(clk_copy)=$&clock_half rise=4 td=1u
meas tran control_low avg v(ictl_copy) from=low_start to=low_end
meas tran control_high avg v(ictl_copy) from=high_start to=high_end
let frequency_low = 3/(low_end - low_start)
let frequency_high = 3/(high_end - high_start)
let slope = (frequency_high - frequency_low)/(control_high - control_low)
let kico_mhz_per_ua = (frequency_high - frequency_low)/($current_high - $current_low)/1e12
print kico_mhz_per_ua
set control_low = "$&control_low"
set control_high = "$&control_high"
set frequency_low = "$&frequency_low"
set slope = "$&slope"

* Settle again on the measured line
alterparam vco_v0 = $control_low
alterparam vco_f0 = $frequency_low
alterparam vco_slope = $slope
reset
op
let vout_v = v(vout)
let control_ua = i(vctl_meter)*1e6
let pump_ua = i(vpump_meter)*1e6
let fclk_mhz = ($frequency_low + $slope*(v(ictl_vco) - $control_low))/1e6
let ro_mohm = 9/(fclk_mhz*1e6*1e-12)/1e6
print vout_v control_ua pump_ua fclk_mhz ro_mohm

* Void the run off the characterised span or off the output range
* The line holds only between the two measured levels, and a false solution of the kit's
* res_xhigh_po model could settle far from 8 V. Dividing by zero stops ngspice.
let span_ok = (v(ictl_vco) ge $control_low)*(v(ictl_vco) le $control_high)
let vout_ok = (v(vout) gt 7)*(v(vout) lt 9)
let settled_ok = span_ok*vout_ok
let settled_check = 1/settled_ok

* Size the noise generators from this operating point
let upper_ohm = (v(vout) - v(vfb))/i(vdivider_meter)
let lower_ohm = v(vfb)/i(vdivider_meter)
let ro_ohm = ro_mohm*1e6
alter rpump_noise = $&ro_ohm
alter rupper_noise = $&upper_ohm
alter rlower_noise = $&lower_ohm

* Reference to output gain
ac dec 3 10 10k
let ref_gain_10hz = mag(v(vout)[0])
let ref_gain_10khz = mag(v(vout)[9])
print ref_gain_10hz ref_gain_10khz

* Integrate the output noise from 10 Hz to 10 kHz
noise v(vout) vref dec 20 10 10k 1
let simulator_v2 = onoise_total

* Take out the thermal entries of the fully-on nfet_g5v0d10v5 devices
* The DAC switches and the level shifters' pull-downs sit at a few millivolts of Vds,
* where the kit's model can give negative thermal noise. They are summed and printed,
* and left out of the figure.
set switches = ( xtdac.xnsw0 xtdac.xnsw1 xtdac.xnsw2 xtdac.xnsw3 xtdac.xnsw4 xtdac.xnoff xtdac.xnswr xtdac.xndn0 xtdac.xndn1 xtdac.xndn2 xtdac.xndn3 xtdac.xndn4 xtdac.xndnr xtdac.xninv0 xtdac.xninv1 xtdac.xninv2 xtdac.xninv3 xtdac.xninv4 xtdac.xninvr xbias.xcore.xntap )
let switch_v2 = 0
foreach device $switches
  let switch_v2 = switch_v2 + onoise_total.m.{$device}.msky130_fd_pr__nfet_g5v0d10v5.id
end

* Add the ring's tail noise, which the stand-in does not see
* Each of the four tails is one unit like the two of the input diode, and the clock follows
* their mean current, so their noise is half the power of the input diode's.
let diode_v2 = onoise_total.m.xvco.xmni1.msky130_fd_pr__nfet_g5v0d10v5 + onoise_total.m.xvco.xmni2.msky130_fd_pr__nfet_g5v0d10v5
let tail_v2 = diode_v2/2

let vout_noise_v2 = simulator_v2 - switch_v2 + tail_v2
let simulator_uv = sqrt(simulator_v2)*1e6
let switch_uv2 = switch_v2*1e12
let tail_uv = sqrt(tail_v2)*1e6
let vout_noise_uv = sqrt(vout_noise_v2)*1e6
print simulator_uv switch_uv2 tail_uv vout_noise_uv

* Write the output density when asked
* It is corrected as the figure is, with the switches' thermal entries taken out and the ring's
* tail noise added. The spectrum is the plot before the integrated one.
if waves > 0
  setplot previous
  let switch_density = 0*onoise_spectrum
  foreach device $switches
    let switch_density = switch_density + onoise.m.{$device}.msky130_fd_pr__nfet_g5v0d10v5.id
  end
  let diode_density = onoise.m.xvco.xmni1.msky130_fd_pr__nfet_g5v0d10v5 + onoise.m.xvco.xmni2.msky130_fd_pr__nfet_g5v0d10v5
  let vout_density = sqrt(onoise_spectrum - switch_density + diode_density/2)
  settype voltage-density vout_density
  set filetype=ascii
  write noise_waves.raw vout_density
end

rusage time
.endc
.end
