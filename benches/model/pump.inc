* Two extracted pumps held near and below the output

* The testbench sets the clock and the rail that the regulator gives at this corner.
.param fclk=10e6
.param vdrive={min(vdd-0.05, 3.1)}

* Estimate the settled nodes, one drop below VDDA up to 0.35 V above the output
.param vbottom={vdd-1.12} swing={0.47*vdrive}
.param rise={(9.07-vbottom)/9} rise_low={(8.07-vbottom)/9}

* Supplies and the driver rail
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vdrv vdrv_source 0 {vdrive}
rdrv vdrv_source vdrv 0.25

* Clock as the VCO gives it, 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 0 1n 1n {0.5/fclk-1n} {1/fclk})
rclk clk_source clk 1k

* Two pumps held at 8.72 V and 7.72 V through 100 Ohm
xnear vdda vdrv clk out_near 0 pump
vnear hold_near 0 8.72
rnear hold_near out_near 100
xlow vdda vdrv clk out_low 0 pump
vlow hold_low 0 7.72
rlow hold_low out_low 100

* Start near the settled node voltages
* Phase A is high at time zero, so odd nodes start one half swing up. Every middle plate
* starts at the node that its tie holds it to.
.ic v(xnear.n1)={vbottom+1*rise+swing} v(xnear.n2)={vbottom+2*rise-swing} v(xnear.n3)={vbottom+3*rise+swing} v(xnear.n4)={vbottom+4*rise-swing} v(xnear.n5)={vbottom+5*rise+swing}
+ v(xnear.n6)={vbottom+6*rise-swing} v(xnear.n7)={vbottom+7*rise+swing} v(xnear.n8)={vbottom+8*rise-swing} v(xnear.n9)={vbottom+9*rise+swing} v(xnear.m4)={vbottom+2*rise-swing}
+ v(xnear.m5)={vbottom+3*rise+swing} v(xnear.m6)={vbottom+2*rise-swing} v(xnear.m7)={vbottom+3*rise+swing} v(xnear.m8)={vbottom+4*rise-swing} v(xnear.m9)={vbottom+4*rise+swing}
.ic v(xlow.n1)={vbottom+1*rise_low+swing} v(xlow.n2)={vbottom+2*rise_low-swing} v(xlow.n3)={vbottom+3*rise_low+swing} v(xlow.n4)={vbottom+4*rise_low-swing} v(xlow.n5)={vbottom+5*rise_low+swing}
+ v(xlow.n6)={vbottom+6*rise_low-swing} v(xlow.n7)={vbottom+7*rise_low+swing} v(xlow.n8)={vbottom+8*rise_low-swing} v(xlow.n9)={vbottom+9*rise_low+swing} v(xlow.m4)={vbottom+2*rise_low-swing}
+ v(xlow.m5)={vbottom+3*rise_low+swing} v(xlow.m6)={vbottom+2*rise_low-swing} v(xlow.m7)={vbottom+3*rise_low+swing} v(xlow.m8)={vbottom+4*rise_low-swing} v(xlow.m9)={vbottom+4*rise_low+swing}
