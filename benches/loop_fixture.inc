* Regulation loop at a fixed trim code
.include ../blocks/oriva.spice

.param vdd18=1.8

* Pick the code that calibration reaches at this supply's corner
* At tt and ff_hot (3.6 V) these are the codes that the top testbench's search ends on. At ss_cold
* (3.0 V) the search ends on code 28 at 8.071 V, while this fixture puts code 24 at 8.006 V; the
* cause of the difference is open, and ss_cold runs code 24, the code nearest 8.00 V here.
.param code={vdd < 3.15 ? 24 : (vdd > 3.45 ? 6 : 11)}
.param code4={floor(code/16)} code3={floor(code/8)-2*floor(code/16)} code2={floor(code/4)-2*floor(code/8)}
.param code1={floor(code/2)-2*floor(code/4)} code0={code-2*floor(code/2)}

* Supplies and reference
vdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvdd18 vdd18_source 0 {vdd18}
rvdd18 vdd18_source vdd18 1
rvref vref_source vref 10k

* Fixed code with DONE high and the strobe idle
vtrim4 cal_trim4 0 {code4*vdd18}
vtrim3 cal_trim3 0 {code3*vdd18}
vtrim2 cal_trim2 0 {code2*vdd18}
vtrim1 cal_trim1 0 {code1*vdd18}
vtrim0 cal_trim0 0 {code0*vdd18}
vdone cal_done 0 {vdd18}
vstrobe cal_strobe 0 0

* Output load, 10 uA at 8.00 V unless set, and the logic inputs
.param load_ohm=800k
rload vout 0 {load_ohm}
ccmp cal_cmp 0 5f
cready cal_ready 0 5f

xdut vdda vdd18 0 vref vout cal_strobe cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_cmp cal_ready oriva

* Start near the settled point
* Pump nodes sit near a straight line from VDDA - 1.1 V to the output, and the drivers start at their mean.
.param vbottom={vdd-1.1}
.param rise={(8.72-vbottom)/10}
.ic v(vout)=8.0 v(xdut.vpump)=8.72 v(xdut.vfb)=1.2
.ic v(xdut.xpump.n1)={vbottom+1*rise} v(xdut.xpump.n2)={vbottom+2*rise} v(xdut.xpump.n3)={vbottom+3*rise}
.ic v(xdut.xpump.n4)={vbottom+4*rise} v(xdut.xpump.n5)={vbottom+5*rise} v(xdut.xpump.n6)={vbottom+6*rise}
.ic v(xdut.xpump.n7)={vbottom+7*rise} v(xdut.xpump.n8)={vbottom+8*rise} v(xdut.xpump.n9)={vbottom+9*rise}

* Start the middle plates of the stacked pairs at their settled level
* Each pump plate starts at the mean of the node that its tie holds it to (plate 9 between
* n3 and n5), so no tie current flows at the start. The filter plates start at their taps,
* which sit at the capacitive split of each pair, within 40 mV for the reservoir.
* plate_offset moves the pump plates off their ties, to show how fast the ties relax.
.param plate_offset=0
.ic v(xdut.xfilter.reservoir_mid)={8.0*11/20} v(xdut.xfilter.output_mid)={8.0*10/20}
.ic v(xdut.xdivider.cmid)={(8.0+1.2)/2}
.ic v(xdut.xpump.m4)={vbottom+2*rise+plate_offset} v(xdut.xpump.m5)={vbottom+3*rise+plate_offset}
.ic v(xdut.xpump.m6)={vbottom+2*rise+plate_offset} v(xdut.xpump.m7)={vbottom+3*rise+plate_offset}
.ic v(xdut.xpump.m8)={vbottom+4*rise+plate_offset} v(xdut.xpump.m9)={vbottom+4*rise+plate_offset}
