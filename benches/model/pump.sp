Pump Thevenin source at three clocks

* The testbench sets vdrive to the rail that the regulator gives at this corner.
.param fslow=10e6 fmiddle=16e6 ffast=25e6
.param vdrive={min(vdd-0.05, 3.1)}

* Estimate the settled nodes, one drop below VDDA up to 0.35 V above the output
.param vbottom={vdd-1.12} swing={0.47*vdrive}
.param rise={(9.07-vbottom)/9} rise_low={(8.07-vbottom)/9}

* Supplies and the driver rail
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vdrv vdrv_source 0 {vdrive}
rdrv vdrv_source vdrv 0.25
vdrv_up vdrv_up_source 0 {vdrive+0.05}
rdrv_up vdrv_up_source vdrv_up 1

* Clocks as the VCO gives them, 1 ns edges
vclk_slow clk_slow_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fslow-1n} {1/fslow})
rclk_slow clk_slow_source clk_slow 1k
vclk_middle clk_middle_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fmiddle-1n} {1/fmiddle})
rclk_middle clk_middle_source clk_middle 1k
vclk_fast clk_fast_source 0 pulse(0 {vdd} 0 1n 1n {0.5/ffast-1n} {1/ffast})
rclk_fast clk_fast_source clk_fast 1k

* Six pumps, each held at 8.72 V or 7.72 V through 100 Ohm, and one on a driver rail 50 mV up
xslow_near vdda vdrv clk_slow out_slow_near 0 pump
vslow_near hold_slow_near 0 8.72
rslow_near hold_slow_near out_slow_near 100
xslow_low vdda vdrv clk_slow out_slow_low 0 pump
vslow_low hold_slow_low 0 7.72
rslow_low hold_slow_low out_slow_low 100
xmiddle_near vdda vdrv clk_middle out_middle_near 0 pump
vmiddle_near hold_middle_near 0 8.72
rmiddle_near hold_middle_near out_middle_near 100
xmiddle_low vdda vdrv clk_middle out_middle_low 0 pump
vmiddle_low hold_middle_low 0 7.72
rmiddle_low hold_middle_low out_middle_low 100
xfast_near vdda vdrv clk_fast out_fast_near 0 pump
vfast_near hold_fast_near 0 8.72
rfast_near hold_fast_near out_fast_near 100
xfast_low vdda vdrv clk_fast out_fast_low 0 pump
vfast_low hold_fast_low 0 7.72
rfast_low hold_fast_low out_fast_low 100
xslow_drive vdda vdrv_up clk_slow out_slow_drive 0 pump
vslow_drive hold_slow_drive 0 8.72
rslow_drive hold_slow_drive out_slow_drive 100

* Start near the settled node voltages
* Phase A is high at time zero, so odd nodes start one half swing up. Every middle plate
* starts at the node that its tie holds it to.
.ic v(xslow_near.n1)={vbottom+1*rise+swing} v(xslow_near.n2)={vbottom+2*rise-swing} v(xslow_near.n3)={vbottom+3*rise+swing} v(xslow_near.n4)={vbottom+4*rise-swing} v(xslow_near.n5)={vbottom+5*rise+swing}
+ v(xslow_near.n6)={vbottom+6*rise-swing} v(xslow_near.n7)={vbottom+7*rise+swing} v(xslow_near.n8)={vbottom+8*rise-swing} v(xslow_near.n9)={vbottom+9*rise+swing} v(xslow_near.m4)={vbottom+2*rise-swing}
+ v(xslow_near.m5)={vbottom+3*rise+swing} v(xslow_near.m6)={vbottom+2*rise-swing} v(xslow_near.m7)={vbottom+3*rise+swing} v(xslow_near.m8)={vbottom+4*rise-swing} v(xslow_near.m9)={vbottom+4*rise+swing}
.ic v(xmiddle_near.n1)={vbottom+1*rise+swing} v(xmiddle_near.n2)={vbottom+2*rise-swing} v(xmiddle_near.n3)={vbottom+3*rise+swing} v(xmiddle_near.n4)={vbottom+4*rise-swing} v(xmiddle_near.n5)={vbottom+5*rise+swing}
+ v(xmiddle_near.n6)={vbottom+6*rise-swing} v(xmiddle_near.n7)={vbottom+7*rise+swing} v(xmiddle_near.n8)={vbottom+8*rise-swing} v(xmiddle_near.n9)={vbottom+9*rise+swing} v(xmiddle_near.m4)={vbottom+2*rise-swing}
+ v(xmiddle_near.m5)={vbottom+3*rise+swing} v(xmiddle_near.m6)={vbottom+2*rise-swing} v(xmiddle_near.m7)={vbottom+3*rise+swing} v(xmiddle_near.m8)={vbottom+4*rise-swing} v(xmiddle_near.m9)={vbottom+4*rise+swing}
.ic v(xslow_drive.n1)={vbottom+1*rise+swing} v(xslow_drive.n2)={vbottom+2*rise-swing} v(xslow_drive.n3)={vbottom+3*rise+swing} v(xslow_drive.n4)={vbottom+4*rise-swing} v(xslow_drive.n5)={vbottom+5*rise+swing}
+ v(xslow_drive.n6)={vbottom+6*rise-swing} v(xslow_drive.n7)={vbottom+7*rise+swing} v(xslow_drive.n8)={vbottom+8*rise-swing} v(xslow_drive.n9)={vbottom+9*rise+swing} v(xslow_drive.m4)={vbottom+2*rise-swing}
+ v(xslow_drive.m5)={vbottom+3*rise+swing} v(xslow_drive.m6)={vbottom+2*rise-swing} v(xslow_drive.m7)={vbottom+3*rise+swing} v(xslow_drive.m8)={vbottom+4*rise-swing} v(xslow_drive.m9)={vbottom+4*rise+swing}
.ic v(xfast_near.n1)={vbottom+1*rise+swing} v(xfast_near.n2)={vbottom+2*rise-swing} v(xfast_near.n3)={vbottom+3*rise+swing} v(xfast_near.n4)={vbottom+4*rise-swing} v(xfast_near.n5)={vbottom+5*rise+swing}
+ v(xfast_near.n6)={vbottom+6*rise-swing} v(xfast_near.n7)={vbottom+7*rise+swing} v(xfast_near.n8)={vbottom+8*rise-swing} v(xfast_near.n9)={vbottom+9*rise+swing} v(xfast_near.m4)={vbottom+2*rise-swing}
+ v(xfast_near.m5)={vbottom+3*rise+swing} v(xfast_near.m6)={vbottom+2*rise-swing} v(xfast_near.m7)={vbottom+3*rise+swing} v(xfast_near.m8)={vbottom+4*rise-swing} v(xfast_near.m9)={vbottom+4*rise+swing}
.ic v(xslow_low.n1)={vbottom+1*rise_low+swing} v(xslow_low.n2)={vbottom+2*rise_low-swing} v(xslow_low.n3)={vbottom+3*rise_low+swing} v(xslow_low.n4)={vbottom+4*rise_low-swing} v(xslow_low.n5)={vbottom+5*rise_low+swing}
+ v(xslow_low.n6)={vbottom+6*rise_low-swing} v(xslow_low.n7)={vbottom+7*rise_low+swing} v(xslow_low.n8)={vbottom+8*rise_low-swing} v(xslow_low.n9)={vbottom+9*rise_low+swing} v(xslow_low.m4)={vbottom+2*rise_low-swing}
+ v(xslow_low.m5)={vbottom+3*rise_low+swing} v(xslow_low.m6)={vbottom+2*rise_low-swing} v(xslow_low.m7)={vbottom+3*rise_low+swing} v(xslow_low.m8)={vbottom+4*rise_low-swing} v(xslow_low.m9)={vbottom+4*rise_low+swing}
.ic v(xmiddle_low.n1)={vbottom+1*rise_low+swing} v(xmiddle_low.n2)={vbottom+2*rise_low-swing} v(xmiddle_low.n3)={vbottom+3*rise_low+swing} v(xmiddle_low.n4)={vbottom+4*rise_low-swing} v(xmiddle_low.n5)={vbottom+5*rise_low+swing}
+ v(xmiddle_low.n6)={vbottom+6*rise_low-swing} v(xmiddle_low.n7)={vbottom+7*rise_low+swing} v(xmiddle_low.n8)={vbottom+8*rise_low-swing} v(xmiddle_low.n9)={vbottom+9*rise_low+swing} v(xmiddle_low.m4)={vbottom+2*rise_low-swing}
+ v(xmiddle_low.m5)={vbottom+3*rise_low+swing} v(xmiddle_low.m6)={vbottom+2*rise_low-swing} v(xmiddle_low.m7)={vbottom+3*rise_low+swing} v(xmiddle_low.m8)={vbottom+4*rise_low-swing} v(xmiddle_low.m9)={vbottom+4*rise_low+swing}
.ic v(xfast_low.n1)={vbottom+1*rise_low+swing} v(xfast_low.n2)={vbottom+2*rise_low-swing} v(xfast_low.n3)={vbottom+3*rise_low+swing} v(xfast_low.n4)={vbottom+4*rise_low-swing} v(xfast_low.n5)={vbottom+5*rise_low+swing}
+ v(xfast_low.n6)={vbottom+6*rise_low-swing} v(xfast_low.n7)={vbottom+7*rise_low+swing} v(xfast_low.n8)={vbottom+8*rise_low-swing} v(xfast_low.n9)={vbottom+9*rise_low+swing} v(xfast_low.m4)={vbottom+2*rise_low-swing}
+ v(xfast_low.m5)={vbottom+3*rise_low+swing} v(xfast_low.m6)={vbottom+2*rise_low-swing} v(xfast_low.m7)={vbottom+3*rise_low+swing} v(xfast_low.m8)={vbottom+4*rise_low-swing} v(xfast_low.m9)={vbottom+4*rise_low+swing}

.csparam fslow={fslow}
.csparam fmiddle={fmiddle}
.csparam ffast={ffast}

.control
set num_threads=1
save i(vslow_near) i(vslow_low) i(vmiddle_near) i(vmiddle_low) i(vfast_near) i(vfast_low) i(vslow_drive)

* Settle for 1 us, then average over 1 us, a whole number of periods of every clock
tran 0.5n 2u 0 0.5n
meas tran i_slow_near avg i(vslow_near) from=1u to=2u
meas tran i_slow_low avg i(vslow_low) from=1u to=2u
meas tran i_middle_near avg i(vmiddle_near) from=1u to=2u
meas tran i_middle_low avg i(vmiddle_low) from=1u to=2u
meas tran i_fast_near avg i(vfast_near) from=1u to=2u
meas tran i_fast_low avg i(vfast_low) from=1u to=2u
meas tran i_slow_drive avg i(vslow_drive) from=1u to=2u
let slow_near_ua = i_slow_near/1u
let slow_low_ua = i_slow_low/1u
let middle_near_ua = i_middle_near/1u
let middle_low_ua = i_middle_low/1u
let fast_near_ua = i_fast_near/1u
let fast_low_ua = i_fast_low/1u
let slow_drive_ua = i_slow_drive/1u
let drive_step_v = 0.05
let slow_mhz = fslow/1e6
let middle_mhz = fmiddle/1e6
let fast_mhz = ffast/1e6
print slow_mhz middle_mhz fast_mhz slow_near_ua slow_low_ua middle_near_ua middle_low_ua
print fast_near_ua fast_low_ua slow_drive_ua drive_step_v
.endc
.end
