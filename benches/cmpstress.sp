ORIVA comparator and interface buffer stress through a calibration
.include ../blocks/bias.spice
.include ../blocks/comp.spice
.include ../blocks/tdac.spice
.include ../blocks/gmctrl.spice
.include ../blocks/divider.spice

.include front_circuit.inc

.param vdd18=1.8
.param tend=125u
.param reltol_run=1e-3
.param xmu_run=0.5

* Supplies and reference, as in the top testbench
vdda vdda_source 0 pwl(0 0 1u 0 11u {vdd})
rvdda vdda_source vdda 1
vvdd18 vdd18_source 0 pwl(0 0 1u 0 11u {vdd18})
rvdd18 vdd18_source vdd18 1
vref vref_source 0 1.2
rvref vref_source vref 10k

* VOUT from the filter output, 40 pF behind 100 Ohm, into the divider and the 10 uA load.
* It steps between the decisions (strobes rise at 65.5, 78.5, 91.5, 104.5 and 117.5 us), so vfb
* sits +5, -5, +1, +3 and -1 mV about VREF (x 0.15 at vfb): the comparator output rises, falls,
* rises with a small input, holds, and falls with a small input at the LSB as in the top runs.
.param vo1={8.0*(1+5m/1.2)} vo2={8.0*(1-5m/1.2)} vo3={8.0*(1+1m/1.2)} vo4={8.0*(1+3m/1.2)} vo5={8.0*(1-1m/1.2)}
vvout vout_source 0 pwl(0 0 1u 0 11u {vo1} 72u {vo1} 72.2u {vo2} 85u {vo2} 85.2u {vo3} 98u {vo3} 98.2u {vo4} 111u {vo4} 111.2u {vo5})
rvout vout_source vout 100
cvout vout 0 40p
rload vout 0 800k

* Calibration clock and reset
vclk clk 0 pulse(0 {vdd18} 0.5u 2n 2n 0.498u 1u)
vrst rst_n 0 pwl(0 0 12u 0 12.002u {vdd18})

* Device under test
xdut vdda vdd18 0 vref vout ictl ib_drv cal_strobe cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_cmp cal_ready oriva_front

* ictl into the VCO input, two NMOS diodes and the leak resistor of blocks/vco.spice
xvco_in1 ictl ictl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xvco_in2 ictl ictl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xvco_leak ictl 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=300
* ib_drv into the driver regulator's PMOS diode
xldrv ib_drv ib_drv vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* Trim search RTL through Icarus, as in the top testbench but with a 40-cycle start wait and
* 12-cycle bit waits (build/cosim/oriva_cal_short.vvp), so that the decisions fall on the VOUT steps
ain [clk rst_n cal_ready cal_cmp] [d_clk d_rst_n d_ready d_cmp] cal_in
.model cal_in adc_bridge in_low={vdd18/2} in_high={vdd18/2}
acal [d_clk d_rst_n d_ready d_cmp] [d_strobe d_done d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/oriva_cal_short.vvp"]
aout [d_strobe d_done d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] [cal_strobe cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0] cal_out
.model cal_out dac_bridge out_low=0 out_high={vdd18} t_rise=0.5n t_fall=0.5n

* Search inputs, a flip-flop pin and its route each
ccmp_pin cal_cmp 0 20f
cready_pin cal_ready 0 20f

.csparam tend={tend}
.csparam vdd18_half={vdd18/2}
.csparam reltol_run={reltol_run}
.csparam xmu_run={xmu_run}

* The top testbench's options. At 5e-3 the trapezoidal rule rang on the buffer edges
* (comparator note); halving 1e-3 moves the worst device by less than a point.
* xmu_run is the trapezoidal damping factor, 0.5 (undamped) by default, so that the top
* testbench's damped setting can be tried here (top note).
.options bypass=0

.control
set num_threads=1
option reltol=$&reltol_run xmu=$&xmu_run
save all
tran 5n $&tend

* Input of each decision, 0.2 us before its strobe
foreach t_in 65.3u 78.3u 91.3u 104.3u 117.3u
  meas tran vin_at find v(xdut.vfb) at=$t_in
  meas tran vref_at find v(vref) at=$t_in
  let vin_mv = (vin_at - vref_at)*1000
  print vin_mv
end

* Decisions and final code
meas tran code4 find v(cal_trim4) at=$&tend
meas tran code3 find v(cal_trim3) at=$&tend
meas tran code2 find v(cal_trim2) at=$&tend
meas tran code1 find v(cal_trim1) at=$&tend
meas tran code0 find v(cal_trim0) at=$&tend
let final_code = 16*(code4 gt vdd18_half) + 8*(code3 gt vdd18_half) + 4*(code2 gt vdd18_half) + 2*(code1 gt vdd18_half) + (code0 gt vdd18_half)
print final_code

* Buffer behind the comparator: its gate node against VDD18, its output against ground
let gate_over = v(xdut.xbuf_cmp.a_27_47) - v(vdd18)
let gate_drain = v(xdut.xbuf_cmp.a_27_47) - v(cal_cmp)
meas tran buffer_gate_peak max v(xdut.xbuf_cmp.a_27_47)
meas tran buffer_gate_over_rail max gate_over
meas tran buffer_output_dip min v(cal_cmp)
meas tran buffer_gate_drain max gate_drain
let near_peak = buffer_gate_drain - 2m
meas tran buffer_gate_drain_at when gate_drain=$&near_peak rise=1
meas tran comparator_output_peak max v(xdut.cmp)
meas tran comparator_output_dip min v(xdut.cmp)
meas tran vdd18_peak max v(vdd18)
let buffer_gd_pct = buffer_gate_drain/1.95*100
let time_points = length(time)
print buffer_gd_pct time_points

* Device stress over the whole run
.include ../build/stress/front.inc
.endc
.end
