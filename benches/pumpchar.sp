Pump characterisation
.include ../blocks/pump.spice
.include ../blocks/filter.spice
.include ../blocks/divider.spice

.param fclk=10.5e6 ffast=14e6 vdrive={min(vdd-0.05, 3.1)}

* Estimate the settled nodes, one drop below VDDA up to 0.35 V above the output
.param vbottom={vdd-1.12} swing={0.47*vdrive}
.param rise={(9.07-vbottom)/9} rise_low={(8.07-vbottom)/9}

* Supplies, one driver rail per pump to split the currents
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvdda_load vdda_load_source 0 {vdd}
rvdda_load vdda_load_source vdda_load 1
vdrv_load vdrv_load_source 0 {vdrive}
rdrv_load vdrv_load_source vdrv_load 1
vdrv_near vdrv_near_source 0 {vdrive}
rdrv_near vdrv_near_source vdrv_near 1
vdrv_low vdrv_low_source 0 {vdrive}
rdrv_low vdrv_low_source vdrv_low 1
vdrv_fast vdrv_fast_source 0 {vdrive}
rdrv_fast vdrv_fast_source vdrv_fast 1

* Clocks from the VCO restorer, 1 ns edges behind 2 kOhm
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_source clk 2k
vclk_fast clk_fast_source 0 pulse(0 {vdd} 0 1n 1n {0.5/ffast-1n} {1/ffast})
rclk_fast clk_fast_source clk_fast 2k

* Pump into the filter, the divider and the electrode load
xload vdda_load vdrv_load clk vpump_load 0 pump
xfilter vpump_load vout 0 filter
xdivider vout vfb 0 divider
iload vout 0 10u
rload vout 0 100meg

* Pumps held at fixed outputs for the Thevenin figures
xnear vdda vdrv_near clk vpump_near 0 pump
vhold_near hold_near 0 8.72
rhold_near hold_near vpump_near 100
xlow vdda vdrv_low clk vpump_low 0 pump
vhold_low hold_low 0 7.72
rhold_low hold_low vpump_low 100
xfast vdda vdrv_fast clk_fast vpump_fast 0 pump
vhold_fast hold_fast 0 8.72
rhold_fast hold_fast vpump_fast 100

* Start near the settled node voltages
* Phase A is high at time zero, so odd nodes start one half swing up. Every middle plate
* starts at the node that its tie holds it to, on the same phase.
.ic v(xload.n1)={vbottom+1*rise+swing} v(xload.n2)={vbottom+2*rise-swing} v(xload.n3)={vbottom+3*rise+swing} v(xload.n4)={vbottom+4*rise-swing} v(xload.n5)={vbottom+5*rise+swing}
+ v(xload.n6)={vbottom+6*rise-swing} v(xload.n7)={vbottom+7*rise+swing} v(xload.n8)={vbottom+8*rise-swing} v(xload.n9)={vbottom+9*rise+swing} v(xload.m4)={vbottom+2*rise-swing}
+ v(xload.m5)={vbottom+3*rise+swing} v(xload.m6)={vbottom+2*rise-swing} v(xload.m7)={vbottom+3*rise+swing} v(xload.m8)={vbottom+4*rise-swing} v(xload.m9)={vbottom+4*rise+swing}
.ic v(xnear.n1)={vbottom+1*rise+swing} v(xnear.n2)={vbottom+2*rise-swing} v(xnear.n3)={vbottom+3*rise+swing} v(xnear.n4)={vbottom+4*rise-swing} v(xnear.n5)={vbottom+5*rise+swing}
+ v(xnear.n6)={vbottom+6*rise-swing} v(xnear.n7)={vbottom+7*rise+swing} v(xnear.n8)={vbottom+8*rise-swing} v(xnear.n9)={vbottom+9*rise+swing} v(xnear.m4)={vbottom+2*rise-swing}
+ v(xnear.m5)={vbottom+3*rise+swing} v(xnear.m6)={vbottom+2*rise-swing} v(xnear.m7)={vbottom+3*rise+swing} v(xnear.m8)={vbottom+4*rise-swing} v(xnear.m9)={vbottom+4*rise+swing}
.ic v(xlow.n1)={vbottom+1*rise_low+swing} v(xlow.n2)={vbottom+2*rise_low-swing} v(xlow.n3)={vbottom+3*rise_low+swing} v(xlow.n4)={vbottom+4*rise_low-swing} v(xlow.n5)={vbottom+5*rise_low+swing}
+ v(xlow.n6)={vbottom+6*rise_low-swing} v(xlow.n7)={vbottom+7*rise_low+swing} v(xlow.n8)={vbottom+8*rise_low-swing} v(xlow.n9)={vbottom+9*rise_low+swing} v(xlow.m4)={vbottom+2*rise_low-swing}
+ v(xlow.m5)={vbottom+3*rise_low+swing} v(xlow.m6)={vbottom+2*rise_low-swing} v(xlow.m7)={vbottom+3*rise_low+swing} v(xlow.m8)={vbottom+4*rise_low-swing} v(xlow.m9)={vbottom+4*rise_low+swing}
.ic v(xfast.n1)={vbottom+1*rise+swing} v(xfast.n2)={vbottom+2*rise-swing} v(xfast.n3)={vbottom+3*rise+swing} v(xfast.n4)={vbottom+4*rise-swing} v(xfast.n5)={vbottom+5*rise+swing}
+ v(xfast.n6)={vbottom+6*rise-swing} v(xfast.n7)={vbottom+7*rise+swing} v(xfast.n8)={vbottom+8*rise-swing} v(xfast.n9)={vbottom+9*rise+swing} v(xfast.m4)={vbottom+2*rise-swing}
+ v(xfast.m5)={vbottom+3*rise+swing} v(xfast.m6)={vbottom+2*rise-swing} v(xfast.m7)={vbottom+3*rise+swing} v(xfast.m8)={vbottom+4*rise-swing} v(xfast.m9)={vbottom+4*rise+swing}
.ic v(vpump_load)=8.72 v(vout)=8.0 v(xfilter.reservoir_mid)=4.0 v(xfilter.output_mid)=4.0

.control
set num_threads=1
save v(vpump_load) v(vout) v(vdda_load) i(vhold_near) i(vhold_low) i(vhold_fast) i(vdrv_load) i(vvdda_load)
save v(xload.n1) v(xload.n2) v(xload.n3) v(xload.n4) v(xload.n5) v(xload.n6) v(xload.n7) v(xload.n8) v(xload.n9) v(xload.w1) v(xload.w2) v(xload.w3) v(xload.w4) v(xload.w5) v(xload.w6) v(xload.w7) v(xload.w8) v(xload.w9) v(xload.w10) v(xload.pha) v(xload.phb) v(xload.m4) v(xload.m5) v(xload.m6) v(xload.m7) v(xload.m8) v(xload.m9)

* Settle for 2 us, then average over nine periods
tran 0.1n 2.9u 0 0.1n
meas tran i_near avg i(vhold_near) from=2u to=2.857143u
meas tran i_low avg i(vhold_low) from=2u to=2.857143u
meas tran i_fast avg i(vhold_fast) from=2u to=2.857143u
meas tran i_drv avg i(vdrv_load) from=2u to=2.857143u
meas tran i_vdda avg i(vvdda_load) from=2u to=2.857143u
meas tran vpump_load_v avg v(vpump_load) from=2u to=2.857143u
meas tran vout_v avg v(vout) from=2u to=2.857143u
meas tran vout_start find v(vout) at=2.761905u
meas tran vout_end find v(vout) at=2.857143u
meas tran top_node_peak_v max v(xload.n9) from=2u to=2.9u

* Derive the Thevenin source from two outputs and two clocks
let ro_ohm = 1/(i_low - i_near)
let ro_mohm = ro_ohm/1e6
let voc_v = 8.72 + i_near*ro_ohm
let vpump_12u_v = 8.72 + (i_near - 12e-6)*ro_ohm
let f_settle_mhz = (10.5 + (12e-6 - i_near)*(14 - 10.5)/(i_fast - i_near))
let i_near_ua = i_near*1e6
let i_fast_ua = i_fast*1e6
let i_low_ua = i_low*1e6
let idrv_ua = -i_drv*1e6
let ivdda_ua = -i_vdda*1e6

* Take the ripple over the last period after removing the drift of vout
let window = (time ge 2.761905u)*(time le 2.857143u)
let detrended = v(vout) - vout_start - (time - 2.761905u)*(vout_end - vout_start)/95.238e-9
let ripple_mv = (vecmax(detrended*window - 1*(1 - window)) + vecmax(-detrended*window - 1*(1 - window)))*1e3

* Find the worst forward bias of either terminal into its well
* Each pair of lines keeps the larger of the running worst and the next terminal.
let settled = time ge 1u
let fwd_max_v = -10
let x = vecmax((v(vdda_load) - v(xload.w1) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n1) - v(xload.w1) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n1) - v(xload.w2) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n2) - v(xload.w2) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n2) - v(xload.w3) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n3) - v(xload.w3) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n3) - v(xload.w4) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n4) - v(xload.w4) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n4) - v(xload.w5) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n5) - v(xload.w5) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n5) - v(xload.w6) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n6) - v(xload.w6) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n6) - v(xload.w7) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n7) - v(xload.w7) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n7) - v(xload.w8) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n8) - v(xload.w8) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n8) - v(xload.w9) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n9) - v(xload.w9) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(xload.n9) - v(xload.w10) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2
let x = vecmax((v(vpump_load) - v(xload.w10) + 10)*settled) - 10
let fwd_max_v = (fwd_max_v + x + abs(fwd_max_v - x))/2

* Find the worst diode and switch voltage, then the worst capacitor half
let mos_max_v = 0
let x = vecmax(abs(v(xload.n1) - v(vdda_load))*settled)
let mos_max_v = (mos_max_v + x + abs(mos_max_v - x))/2
let x = vecmax(abs(v(xload.n2) - v(xload.n1))*settled)
let mos_max_v = (mos_max_v + x + abs(mos_max_v - x))/2
let x = vecmax(abs(v(xload.n3) - v(xload.n2))*settled)
let mos_max_v = (mos_max_v + x + abs(mos_max_v - x))/2
let x = vecmax(abs(v(xload.n4) - v(xload.n3))*settled)
let mos_max_v = (mos_max_v + x + abs(mos_max_v - x))/2
let x = vecmax(abs(v(xload.n5) - v(xload.n4))*settled)
let mos_max_v = (mos_max_v + x + abs(mos_max_v - x))/2
let x = vecmax(abs(v(xload.n6) - v(xload.n5))*settled)
let mos_max_v = (mos_max_v + x + abs(mos_max_v - x))/2
let x = vecmax(abs(v(xload.n7) - v(xload.n6))*settled)
let mos_max_v = (mos_max_v + x + abs(mos_max_v - x))/2
let x = vecmax(abs(v(xload.n8) - v(xload.n7))*settled)
let mos_max_v = (mos_max_v + x + abs(mos_max_v - x))/2
let x = vecmax(abs(v(xload.n9) - v(xload.n8))*settled)
let mos_max_v = (mos_max_v + x + abs(mos_max_v - x))/2
let x = vecmax(abs(v(vpump_load) - v(xload.n9))*settled)
let mos_max_v = (mos_max_v + x + abs(mos_max_v - x))/2
let mim_max_v = 0
let x = vecmax(abs(v(xload.n1) - v(xload.pha))*settled)
let mim_max_v = (mim_max_v + x + abs(mim_max_v - x))/2
let x = vecmax(abs(v(xload.n2) - v(xload.phb))*settled)
let mim_max_v = (mim_max_v + x + abs(mim_max_v - x))/2
let x = vecmax(abs(v(xload.n3) - v(xload.pha))*settled)
let mim_max_v = (mim_max_v + x + abs(mim_max_v - x))/2
let x = vecmax(abs(v(xload.n4) - v(xload.m4))*settled)
let mim_max_v = (mim_max_v + x + abs(mim_max_v - x))/2
let x = vecmax(abs(v(xload.m4) - v(xload.phb))*settled)
let mim_max_v = (mim_max_v + x + abs(mim_max_v - x))/2
let x = vecmax(abs(v(xload.n5) - v(xload.m5))*settled)
let mim_max_v = (mim_max_v + x + abs(mim_max_v - x))/2
let x = vecmax(abs(v(xload.m5) - v(xload.pha))*settled)
let mim_max_v = (mim_max_v + x + abs(mim_max_v - x))/2
let x = vecmax(abs(v(xload.n6) - v(xload.m6))*settled)
let mim_max_v = (mim_max_v + x + abs(mim_max_v - x))/2
let x = vecmax(abs(v(xload.m6) - v(xload.phb))*settled)
let mim_max_v = (mim_max_v + x + abs(mim_max_v - x))/2
let x = vecmax(abs(v(xload.n7) - v(xload.m7))*settled)
let mim_max_v = (mim_max_v + x + abs(mim_max_v - x))/2
let x = vecmax(abs(v(xload.m7) - v(xload.pha))*settled)
let mim_max_v = (mim_max_v + x + abs(mim_max_v - x))/2
let x = vecmax(abs(v(xload.n8) - v(xload.m8))*settled)
let mim_max_v = (mim_max_v + x + abs(mim_max_v - x))/2
let x = vecmax(abs(v(xload.m8) - v(xload.phb))*settled)
let mim_max_v = (mim_max_v + x + abs(mim_max_v - x))/2
let x = vecmax(abs(v(xload.n9) - v(xload.m9))*settled)
let mim_max_v = (mim_max_v + x + abs(mim_max_v - x))/2
let x = vecmax(abs(v(xload.m9) - v(xload.pha))*settled)
let mim_max_v = (mim_max_v + x + abs(mim_max_v - x))/2

print i_near_ua i_low_ua i_fast_ua ro_mohm voc_v vpump_12u_v f_settle_mhz
print vpump_load_v vout_v ripple_mv idrv_ua ivdda_ua
print fwd_max_v top_node_peak_v mos_max_v mim_max_v
.endc
.end
