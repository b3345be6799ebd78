Pump device stress, extracted pump
.include ../blocks/filter.spice
.include ../blocks/divider.spice

.param tend=30u
.csparam tend={tend}
.csparam t_window={tend-4u}
.param vdrive={min(vdd-0.05, 3.1)}
.param flight=4e6

* Take the settled clock of the corner from its supply: the top testbench settles at 12.2 MHz (tt),
* 18.8 MHz (ss_cold) and 11.7 MHz (ff_hot), rounded to 12 and 20 MHz, whole multiples of the 4 MHz
* light-load clock, so that every clock edge of the three pumps falls on an edge of the settled
* clock and the run takes no extra time points for the others.
* A ternary stands in for .if, which left the kit's model parameters undefined in ngspice.
.param fsettled={vdd < 3.15 ? 20e6 : 12e6}
.param tstart={floor(3u*fsettled + 0.5)/fsettled}

* Estimate the settled nodes, one drop below VDDA up to 0.35 V above the output
.param vbottom={vdd-1.12} swing={0.47*vdrive} rise={(9.07-vbottom)/9}

* Three pumps: one from power-up, one settled, one settled at light load
.subckt pumpstress_trio vdda_ramp vdrv_ramp clk_start vpump_start vdda vdrv clk_settled vpump_settled clk_light vpump_light vss
xstart vdda_ramp vdrv_ramp clk_start vpump_start vss pump
xsettled vdda vdrv clk_settled vpump_settled vss pump
xlight vdda vdrv clk_light vpump_light vss pump
.ends pumpstress_trio

xdut vdda_ramp vdrv_ramp clk_start vpump_start vdda vdrv clk_settled vpump_settled clk_light vpump_light 0 pumpstress_trio

* Ramp the supplies of the power-up pump over 2 us
vvdda_ramp vdda_ramp_source 0 pwl(0 0 2u {vdd})
rvdda_ramp vdda_ramp_source vdda_ramp 1
vdrv_ramp vdrv_ramp_source 0 pwl(0 0 2u {vdrive})
rdrv_ramp vdrv_ramp_source vdrv_ramp 2

* Hold the settled pumps on steady supplies
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vdrv vdrv_source 0 {vdrive}
rdrv vdrv_source vdrv 2

* Clock each pump through 2 kOhm with 1 ns edges
* The power-up clock starts once the supplies are up, as the VCO would, on a whole settled period.
vclk_start clk_start_source 0 pulse(0 {vdd} {tstart} 1n 1n {0.5/fsettled-1n} {1/fsettled})
rclk_start clk_start_source clk_start 2k
vclk_settled clk_settled_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fsettled-1n} {1/fsettled})
rclk_settled clk_settled_source clk_settled 2k
vclk_light clk_light_source 0 pulse(0 {vdd} 0 1n 1n {0.5/flight-1n} {1/flight})
rclk_light clk_light_source clk_light 2k

* Load each output with the filter, the divider and the electrode
xfilter_start vpump_start vout_start 0 filter
xdivider_start vout_start vfb_start 0 divider
rload_start vout_start 0 800k
xfilter_settled vpump_settled vout_settled 0 filter
xdivider_settled vout_settled vfb_settled 0 divider
rload_settled vout_settled 0 800k

* Light load is a quarter of the electrode current, which the 4 MHz clock can hold near 8 V
xfilter_light vpump_light vout_light 0 filter
xdivider_light vout_light vfb_light 0 divider
rload_light vout_light 0 3.2meg

* Start the settled pumps near their nodes, with phase A high
.ic v(xdut.xsettled.n1)={vbottom+1*rise+swing} v(xdut.xsettled.n2)={vbottom+2*rise-swing} v(xdut.xsettled.n3)={vbottom+3*rise+swing}
+ v(xdut.xsettled.n4)={vbottom+4*rise-swing} v(xdut.xsettled.n5)={vbottom+5*rise+swing} v(xdut.xsettled.n6)={vbottom+6*rise-swing}
+ v(xdut.xsettled.n7)={vbottom+7*rise+swing} v(xdut.xsettled.n8)={vbottom+8*rise-swing} v(xdut.xsettled.n9)={vbottom+9*rise+swing}
+ v(xdut.xsettled.m4)={vbottom+2*rise-swing} v(xdut.xsettled.m5)={vbottom+3*rise+swing}
+ v(xdut.xsettled.m6)={vbottom+2*rise-swing} v(xdut.xsettled.m7)={vbottom+3*rise+swing}
+ v(xdut.xsettled.m8)={vbottom+4*rise-swing} v(xdut.xsettled.m9)={vbottom+4*rise+swing}
.ic v(xdut.xlight.n1)={vbottom+1*rise+swing} v(xdut.xlight.n2)={vbottom+2*rise-swing} v(xdut.xlight.n3)={vbottom+3*rise+swing}
+ v(xdut.xlight.n4)={vbottom+4*rise-swing} v(xdut.xlight.n5)={vbottom+5*rise+swing} v(xdut.xlight.n6)={vbottom+6*rise-swing}
+ v(xdut.xlight.n7)={vbottom+7*rise+swing} v(xdut.xlight.n8)={vbottom+8*rise-swing} v(xdut.xlight.n9)={vbottom+9*rise+swing}
+ v(xdut.xlight.m4)={vbottom+2*rise-swing} v(xdut.xlight.m5)={vbottom+3*rise+swing}
+ v(xdut.xlight.m6)={vbottom+2*rise-swing} v(xdut.xlight.m7)={vbottom+3*rise+swing}
+ v(xdut.xlight.m8)={vbottom+4*rise-swing} v(xdut.xlight.m9)={vbottom+4*rise+swing}
* Start the divider's feed-forward middle plates at their split, since they have no DC path here
.ic v(xdivider_start.cmid)=0 v(xdivider_settled.cmid)=4.6 v(xdivider_light.cmid)=4.6
.ic v(vpump_settled)=8.72 v(vout_settled)=8.0 v(xfilter_settled.reservoir_mid)=4.36 v(xfilter_settled.output_mid)=4.0
.ic v(vpump_light)=8.72 v(vout_light)=8.0 v(xfilter_light.reservoir_mid)=4.36 v(xfilter_light.output_mid)=4.0

.control
set num_threads=1

* Run from power-up
tran 2n $&tend

* Report where each output stands
meas tran vout_start_v max v(vout_start)
meas tran vout_settled_v avg v(vout_settled) from=$&t_window to=$&tend
meas tran vout_light_v avg v(vout_light) from=$&t_window to=$&tend
meas tran vpump_settled_v avg v(vpump_settled) from=$&t_window to=$&tend

* Find the forward bias into the end wells over the last 4 us, both edges
let d1_rise = v(xdut.xsettled.n1)-v(xdut.xsettled.w1)
meas tran d1_rise_v max d1_rise from=$&t_window to=$&tend
let d1_fall = v(vdda)-v(xdut.xsettled.w1)
meas tran d1_fall_v max d1_fall from=$&t_window to=$&tend
let d10_rise = v(xdut.xsettled.n9)-v(xdut.xsettled.w10)
meas tran d10_rise_v max d10_rise from=$&t_window to=$&tend
let d10_fall = v(vpump_settled)-v(xdut.xsettled.w10)
meas tran d10_fall_v max d10_fall from=$&t_window to=$&tend
let d1_light_rise = v(xdut.xlight.n1)-v(xdut.xlight.w1)
meas tran d1_light_rise_v max d1_light_rise from=$&t_window to=$&tend
let d1_light_fall = v(vdda)-v(xdut.xlight.w1)
meas tran d1_light_fall_v max d1_light_fall from=$&t_window to=$&tend
let d10_light_rise = v(xdut.xlight.n9)-v(xdut.xlight.w10)
meas tran d10_light_rise_v max d10_light_rise from=$&t_window to=$&tend
let d10_light_fall = v(vpump_light)-v(xdut.xlight.w10)
meas tran d10_light_fall_v max d10_light_fall from=$&t_window to=$&tend

* Device stress over the whole run
.include ../build/stress/pumpstress.inc
.endc
.end
