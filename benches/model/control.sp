Controller and trim DAC at their operating points

* Supplies and reference
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvdd18 vdd18_source 0 {vdd18}
rvdd18 vdd18_source vdd18 1
vvref vref_source 0 1.2
rvref vref_source vref 10k

* Divider tap through its Thevenin resistance
vvfb vfb_source 0 1.2
rvfb vfb_source vfb 510k
cw_vfb vfb 0 30f

* Trim code and done through 1 kOhm
vtrim4 trim4_source 0 0
rtrim4 trim4_source trim4 1k
vtrim3 trim3_source 0 0
rtrim3 trim3_source trim3 1k
vtrim2 trim2_source 0 0
rtrim2 trim2_source trim2 1k
vtrim1 trim1_source 0 0
rtrim1 trim1_source trim1 1k
vtrim0 trim0_source 0 0
rtrim0 trim0_source trim0 1k
vdone done_source 0 0
rdone done_source done 1k
vstrobe strobe 0 0

* Front end as wired in the top level, with an ammeter on each current into ictl
xbias vdda vdd18 vref ib_ctl ib_drv ib_dac ib_comp ready run 0 bias
xgmctrl vdda vref vfb ib_ctl gm_out 0 gmctrl
vgm gm_out ictl 0
xtdac vdda vdd18 ib_dac trim4 trim3 trim2 trim1 trim0 done dac_out 0 tdac
vdac dac_out ictl 0
* The ring's start hold is released (run at VDDA), as it is in operation: this bench solves DC points.
* With the bias block's run flag here, trimstep took about four times as long and found false
* operating points at ss_cold (VCO note); which solution those points took was not read.
xvco vdda ictl vdda clk 0 vco
xcomp vdd18 vfb vref strobe ib_comp done cmp 0 comp
cw_ictl ictl 0 30f
cw_clk clk 0 40f
ccmp cmp 0 20f
cready ready 0 20f

* Driver rail regulator with the pump drivers' mean current, 130 uA at 3.1 V
xdrvreg vdda vref ib_drv vdrv 0 drvreg
rdrv_load vdrv 0 24k
cw_vdrv vdrv 0 100f

* Small-signal probes, switched on one at a time
iprobe_ictl 0 ictl dc 0 ac 0
iprobe_vfb 0 vfb dc 0 ac 0

* Start every operating point with gmin stepping. Plain Newton fails on this circuit at
* every corner and only costs time before the same fallback.
.option noopiter

.csparam vdd18_level={vdd18}

.control
set num_threads=1
set high = "$&vdd18_level"

* Operating point at code 0, done low, vfb at VREF
* Each op opens a new plot, so results are kept in shell variables.
op
set gm_zero = "$&i(vgm)"
set dac_zero = "$&i(vdac)"
set vdrv_zero = "$&v(vdrv)"
let ictl_v = v(ictl)
let gm_zero_ua = $gm_zero/1u
let dac_zero_ua = $dac_zero/1u
let vdrv_v = $vdrv_zero
print gm_zero_ua dac_zero_ua ictl_v vdrv_v

* Control node admittance, for the VCO input pole
alter iprobe_ictl acmag = 1
ac dec 1 1k 10meg
let y_ictl = 1/v(ictl)
let ictl_g_us = real(y_ictl[0])/1u
let ictl_c_ff = imag(y_ictl[4])/(2*pi*1e7)/1f
print ictl_g_us ictl_c_ff
alter iprobe_ictl acmag = 0

* Tap input capacitance, which the divider sees, and the controller's transconductance
* The slope at 1 kHz reads 0.06 % above the secant over 5 mV either side of VREF at tt,
* and it saves two operating points.
alter iprobe_vfb acmag = 1
ac dec 1 1k 10meg
let y_vfb = 1/v(vfb) - 1/510k
let vfb_c_ff = imag(y_vfb[3])/(2*pi*1e6)/1f - 30
let gm_us = -real(i(vgm)[0]/v(vfb)[0])/1u
print vfb_c_ff gm_us
alter iprobe_vfb acmag = 0

* Controller's upper limit with vfb far below VREF
alter vvfb dc = 0.9
op
let gm_max_ua = i(vgm)/1u
print gm_max_ua
alter vvfb dc = 1.2

* DAC bits, one at a time, and the round cell
alter vtrim0 dc = $high
op
let bit0_ua = (i(vdac) - $dac_zero)/1u
print bit0_ua
alter vtrim0 dc = 0
alter vtrim1 dc = $high
op
let bit1_ua = (i(vdac) - $dac_zero)/1u
print bit1_ua
alter vtrim1 dc = 0
alter vtrim2 dc = $high
op
let bit2_ua = (i(vdac) - $dac_zero)/1u
print bit2_ua
alter vtrim2 dc = 0
alter vtrim3 dc = $high
op
let bit3_ua = (i(vdac) - $dac_zero)/1u
print bit3_ua
alter vtrim3 dc = 0
alter vtrim4 dc = $high
op
let bit4_ua = (i(vdac) - $dac_zero)/1u
print bit4_ua
alter vtrim4 dc = 0
alter vdone dc = $high
op
let round_ua = (i(vdac) - $dac_zero)/1u
print round_ua

* Controller's lower limit with vfb far above VREF, at full scale so that the VCO input stays up
alter vtrim0 dc = $high
alter vtrim1 dc = $high
alter vtrim2 dc = $high
alter vtrim3 dc = $high
alter vtrim4 dc = $high
alter vvfb dc = 1.5
op
let gm_min_ua = i(vgm)/1u
print gm_min_ua
alter vvfb dc = 1.2
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim4 dc = 0
alter vdone dc = 0

* DAC, controller and driver rail against VREF at the reset code
op
set dac_reset = "$&i(vdac)"
set gm_reset = "$&i(vgm)"
set vdrv_reset = "$&v(vdrv)"
let dac_reset_ua = $dac_reset/1u
print dac_reset_ua
alter vvref dc = 1.21
op
let dac_vref_ua_per_v = (i(vdac) - $dac_reset)/0.01/1u
let gm_vref_ua_per_v = (i(vgm) - $gm_reset)/0.01/1u
let vdrv_vref_slope = (v(vdrv) - $vdrv_reset)/0.01
print dac_vref_ua_per_v gm_vref_ua_per_v vdrv_vref_slope
.endc
.end
