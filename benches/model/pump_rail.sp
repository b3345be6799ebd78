Pump Thevenin source and its driver rail slope at one clock

.include pump.inc

* Third pump at 8.72 V on a driver rail 50 mV up
vdrv_up vdrv_up_source 0 {vdrive+0.05}
rdrv_up vdrv_up_source vdrv_up 1
xup vdda vdrv_up clk out_up 0 pump
vup hold_up 0 8.72
rup hold_up out_up 100
.ic v(xup.n1)={vbottom+1*rise+swing} v(xup.n2)={vbottom+2*rise-swing} v(xup.n3)={vbottom+3*rise+swing} v(xup.n4)={vbottom+4*rise-swing} v(xup.n5)={vbottom+5*rise+swing}
+ v(xup.n6)={vbottom+6*rise-swing} v(xup.n7)={vbottom+7*rise+swing} v(xup.n8)={vbottom+8*rise-swing} v(xup.n9)={vbottom+9*rise+swing} v(xup.m4)={vbottom+2*rise-swing}
+ v(xup.m5)={vbottom+3*rise+swing} v(xup.m6)={vbottom+2*rise-swing} v(xup.m7)={vbottom+3*rise+swing} v(xup.m8)={vbottom+4*rise-swing} v(xup.m9)={vbottom+4*rise+swing}

.csparam fclk={fclk}

.control
set num_threads=1
save i(vnear) i(vlow) i(vup)

* Settle for 1 us, then average over 1 us, a whole number of clock periods
* The step is capped at the clock's 1 ns edge. Halving the cap moves the currents by under 0.06 %.
tran 1n 2u 0 1n
meas tran i_near avg i(vnear) from=1u to=2u
meas tran i_low avg i(vlow) from=1u to=2u
meas tran i_up avg i(vup) from=1u to=2u
let fclk_mhz = fclk/1e6
let near_ua = i_near/1u
let low_ua = i_low/1u
let up_ua = i_up/1u
let drive_step_v = 0.05
print fclk_mhz near_ua low_ua up_ua drive_step_v
.endc
.end
