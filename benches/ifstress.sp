ORIVA interface buffers driven by the logic's kit cells, at steps that resolve their edges
.include ../blocks/bias.spice
.include ../blocks/comp.spice
.include ../blocks/tdac.spice
.include ../blocks/gmctrl.spice
.include ../blocks/divider.spice
.include front_circuit.inc

* On a chip the search's outputs reach ORIVA through kit cells on VDD18, whose edges at ff_hot are
* far sharper than the 0.5 ns of the dac_bridge in the top testbenches. Here every logic net into
* the front end is driven by a kit buf_4, the strongest of the drivers tried (the routed search has
* clkdlybuf4s15_1 on its ports, and the flow's constraints drive its inputs from buf_4). Each net
* rises and falls once, the strobe twice. The run starts from the operating point and is 200 ns
* long at a fixed 2 ps step, which the edges need (comparator note, Logic edges into the interface
* buffers).

.param vdd18=1.8
.param tstep_run=2p
.param tend=200n

* Supplies and reference, as in the top testbench
vdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvdd18 vdd18_source 0 {vdd18}
rvdd18 vdd18_source vdd18 1
vref vref_source 0 1.2
rvref vref_source vref 10k

* VOUT from the filter output, 40 pF behind 100 Ohm, into the divider and the 10 uA load, held so
* that vfb sits 5 mV below VREF. The comparator's input does not move in this short run: in a trial
* at a 20 ps step, vfb stepped 35 ns before a strobe did not change the decision (the preamplifier's
* loads are 0.56 and 1.12 MOhm). The comparator's output edge into xbuf_cmp is therefore left to the
* top and cmpstress testbenches.
.param vo_low={8.0*(1-5m/1.2)}
vvout vout_source 0 {vo_low}
rvout vout_source vout 100
cvout vout 0 40p
rload vout 0 800k

* Device under test, with the VCO input on ictl and the regulator's diode on ib_drv as in cmpstress
xdut vdda vdd18 0 vref vout ictl ib_drv cal_strobe cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_cmp cal_ready oriva_front
xvco_in1 ictl ictl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xvco_in2 ictl ictl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xvco_leak ictl 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=300
xldrv ib_drv ib_drv vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* Logic drivers: a kit buf_4 on VDD18 for each net, fed a 0.2 ns edge, with 10 fF of route
* Strobes at 10 to 40 ns and 100 to 130 ns; trim bits rise at 50 ns and fall at 140 ns; DONE rises
* at 160 ns and falls at 180 ns.
.param te=0.2n
vin_trim trim_in 0 pwl(0 0 50n 0 {50n+te} {vdd18} 140n {vdd18} {140n+te} 0)
vin_strobe strobe_in 0 pwl(0 0 10n 0 {10n+te} {vdd18} 40n {vdd18} {40n+te} 0 100n 0 {100n+te} {vdd18} 130n {vdd18} {130n+te} 0)
vin_done done_in 0 pwl(0 0 160n 0 {160n+te} {vdd18} 180n {vdd18} {180n+te} 0)
xdrv_strobe strobe_in 0 0 vdd18 vdd18 cal_strobe sky130_fd_sc_hd__buf_4
xdrv_done done_in 0 0 vdd18 vdd18 cal_done sky130_fd_sc_hd__buf_4
xdrv_trim4 trim_in 0 0 vdd18 vdd18 cal_trim4 sky130_fd_sc_hd__buf_4
xdrv_trim3 trim_in 0 0 vdd18 vdd18 cal_trim3 sky130_fd_sc_hd__buf_4
xdrv_trim2 trim_in 0 0 vdd18 vdd18 cal_trim2 sky130_fd_sc_hd__buf_4
xdrv_trim1 trim_in 0 0 vdd18 vdd18 cal_trim1 sky130_fd_sc_hd__buf_4
xdrv_trim0 trim_in 0 0 vdd18 vdd18 cal_trim0 sky130_fd_sc_hd__buf_4
cr_strobe cal_strobe 0 10f
cr_done cal_done 0 10f
cr_trim4 cal_trim4 0 10f
cr_trim3 cal_trim3 0 10f
cr_trim2 cal_trim2 0 10f
cr_trim1 cal_trim1 0 10f
cr_trim0 cal_trim0 0 10f

* Logic inputs: the routed search's input cell on cal_cmp and cal_ready, with 10 fF of route
xin_cmp cal_cmp 0 0 vdd18 vdd18 cmp_logic sky130_fd_sc_hd__clkdlybuf4s15_1
xin_ready cal_ready 0 0 vdd18 vdd18 ready_logic sky130_fd_sc_hd__clkdlybuf4s15_1
cr_cmp cal_cmp 0 10f
cr_ready cal_ready 0 10f

.csparam tend={tend}
.csparam tstep_run={tstep_run}
.csparam vdd18_half={vdd18/2}

.options bypass=0

.control
set num_threads=1
save cal_strobe cal_done cal_trim4 cal_cmp cal_ready xdut.strobe xdut.done xdut.cmp xdut.vfb vref vdd18
save xdut.xbuf_strobe.a_27_47 xdut.xbuf_done.a_27_47 xdut.xbuf_trim4.a_27_47 xdut.xbuf_cmp.a_27_47
.include ../build/stress/front_saves.inc
tran $&tstep_run $&tend

* Input before the first strobe, and the decisions: the comparator output is low after each strobe.
* The trim edges at 50 ns move vfb by a few mV, which the preamplifier does not follow by 100 ns.
meas tran vfb_at_strobe find v(xdut.vfb) at=9n
let vin_mv = (vfb_at_strobe - 1.2)*1000
meas tran cmp_after_first find v(xdut.cmp) at=90n
meas tran cmp_after_second find v(xdut.cmp) at=150n
let decisions_low = (cmp_after_first lt vdd18_half) + (cmp_after_second lt vdd18_half)
print vin_mv decisions_low

* Interface buffer input and first-stage nodes above VDD18
meas tran strobe_node_peak max v(xdut.xbuf_strobe.a_27_47)
meas tran done_node_peak max v(xdut.xbuf_done.a_27_47)
meas tran trim_node_peak max v(xdut.xbuf_trim4.a_27_47)
meas tran cmp_node_peak max v(xdut.xbuf_cmp.a_27_47)
meas tran strobe_net_peak max v(xdut.strobe)
meas tran cal_strobe_peak max v(cal_strobe)
let time_points = length(time)
print time_points

* Device stress over the whole run
.include ../build/stress/front.inc
.endc
.end
