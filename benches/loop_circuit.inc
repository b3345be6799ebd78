* Regulation loop at a trim code set by the including testbench
.include ../blocks/oriva.spice

.param vdd18=1.8

* Code bits
.param code4={floor(code/16)} code3={floor(code/8)-2*floor(code/16)} code2={floor(code/4)-2*floor(code/8)}
.param code1={floor(code/2)-2*floor(code/4)} code0={code-2*floor(code/2)}

* Supplies and reference
vdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvdd18 vdd18_source 0 {vdd18}
rvdd18 vdd18_source vdd18 1
rvref vref_source vref 10k

* Fixed code with the strobe idle, DONE high unless set low
.param done_level=1
vtrim4 cal_trim4 0 {code4*vdd18}
vtrim3 cal_trim3 0 {code3*vdd18}
vtrim2 cal_trim2 0 {code2*vdd18}
vtrim1 cal_trim1 0 {code1*vdd18}
vtrim0 cal_trim0 0 {code0*vdd18}
vdone cal_done 0 {done_level*vdd18}
vstrobe cal_strobe 0 0

* Output load, 10 uA at 8.00 V unless set, and the logic inputs
.param load_ohm=800k
rload vout 0 {load_ohm}
ccmp cal_cmp 0 5f
cready cal_ready 0 5f

xdut vdda vdd18 0 vref vout cal_strobe cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_cmp cal_ready oriva
