ORIVA VCO headroom at the settled point
.include loop_fixture.inc
.include ../blocks/bias.spice
.include ../blocks/gmctrl.spice
.include ../blocks/tdac.spice
.include ../blocks/vco.spice
.include ../blocks/drvreg.spice
.include ../blocks/comp.spice

vref vref_source 0 1.2

* Second control path with vfb pulled to ground, so the controller sits at its limit
* It runs the same trim code as the loop, so both VCOs get the same trim current.
rvfb_low vfb_low 0 510k
rref_copy vref_source vref_copy 10k
xbias_copy vdda vdd18 vref_copy ib_ctl_copy ib_drv_copy ib_dac_copy ib_comp_copy ready_copy run_copy 0 bias
xgmctrl_copy vdda vref_copy vfb_low ib_ctl_copy ictl_copy 0 gmctrl
xtdac_copy vdda vdd18 ib_dac_copy trim4 trim3 trim2 trim1 trim0 vdd18 ictl_copy 0 tdac
xvco_copy vdda ictl_copy run_copy clk_copy 0 vco
xdrvreg_copy vdda vref_copy ib_drv_copy vdrv_copy 0 drvreg
xcomp_copy vdd18 vfb_low vref_copy vss_strobe ib_comp_copy vdd18 cmp_copy 0 comp
vstrobe_copy vss_strobe 0 0
vtrim4_copy trim4 0 {code4*vdd18}
vtrim3_copy trim3 0 {code3*vdd18}
vtrim2_copy trim2 0 {code2*vdd18}
vtrim1_copy trim1 0 {code1*vdd18}
vtrim0_copy trim0 0 {code0*vdd18}
* wire load estimate, pump clock input and its route
cclk_copy clk_copy 0 50f
ccmp_copy cmp_copy 0 5f
cready_copy ready_copy 0 5f

* Tolerance from the study in the loop note, without device bypass
.param reltol_run=2e-3
.csparam reltol_run={reltol_run}
.options bypass=0
.csparam vdda_level={vdd}

* The loop starts settled from its snapshot, and the second VCO needs a few microseconds to start
.param settle=10u
.csparam settle={settle}
.csparam run_end={settle+3u}

.control
set num_threads=1
option reltol=$&reltol_run
save vout xdut.clk clk_copy
tran 5n $&run_end

* Void the run when VOUT leaves 7 V to 9 V
* A false solution of the kit's res_xhigh_po model can send the loop to hundreds of volts, and the
* figure, a ratio, would still look plausible. Dividing by zero stops ngspice with an error.
meas tran vout_highest max v(vout)
meas tran vout_lowest min v(vout)
let vout_in_range = (vout_highest lt 9)*(vout_lowest gt 7)

* Settled clock and the maximum, each over 30 periods
let clock_half = vdda_level/2
meas tran settled_span trig v(xdut.clk) val=$&clock_half td=$&settle rise=1 targ v(xdut.clk) val=$&clock_half td=$&settle rise=31
meas tran maximum_span trig v(clk_copy) val=$&clock_half td=$&settle rise=1 targ v(clk_copy) val=$&clock_half td=$&settle rise=31
let fclk_mhz = 30/settled_span/1e6
let fmax_mhz = 30/maximum_span/1e6
let headroom_pct = 100*(1 - fclk_mhz/fmax_mhz)/vout_in_range
print fclk_mhz fmax_mhz headroom_pct
rusage time traniter tranpoints
.endc
.end
