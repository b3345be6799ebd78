ORIVA power-up through the start wait
.include ../blocks/oriva.spice

* Corner defaults, power-up order and run length
* Reset is released at 12 us and the search sets the MSB after the 128-cycle start wait, at
* 141.5 us with both supplies up at 11 us. A power-up order run lengthens tend by its delay.
.param vdd18=1.8
.param vdda_delay=0
.param vdd18_delay=0
.param tend=142u
.param reltol_run=1e-3
.param xmu_run=0.35
.param gear_run=0

* Waveforms for the datasheet curves (make curves), off in CI
.param waves=0

* Supplies and reference
vdda vdda_source 0 pwl(0 0 {1u+vdda_delay} 0 {11u+vdda_delay} {vdd})
rvdda vdda_source vdda 1
vvdd18 vdd18_source 0 pwl(0 0 {1u+vdd18_delay} 0 {11u+vdd18_delay} {vdd18})
rvdd18 vdd18_source vdd18 1
vref vref_source 0 1.2
rvref vref_source vref 10k

* Calibration clock and reset
vclk clk 0 pulse(0 {vdd18} 0.5u 2n 2n 0.498u 1u)
vrst rst_n 0 pwl(0 0 12u 0 12.002u {vdd18})

* Output load, 10 uA at 8.00 V
rload vout 0 800k

* Device under test
xdut vdda vdd18 0 vref vout cal_strobe cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_cmp cal_ready oriva

* Trim search RTL through Icarus, with the product's waits
* The input bridge has one threshold, because a band would pass X and 0-X-1 counts as two clock edges.
ain [clk rst_n cal_ready cal_cmp] [d_clk d_rst_n d_ready d_cmp] cal_in
.model cal_in adc_bridge in_low={vdd18/2} in_high={vdd18/2}
acal [d_clk d_rst_n d_ready d_cmp] [d_strobe d_done d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/oriva_cal.vvp"]
aout [d_strobe d_done d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] [cal_strobe cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0] cal_out
.model cal_out dac_bridge out_low=0 out_high={vdd18} t_rise=0.5n t_fall=0.5n

* Search inputs, a flip-flop pin and its route each
ccmp_pin cal_cmp 0 20f
cready_pin cal_ready 0 20f

.csparam tend={tend}
.csparam vdd18_level={vdd18}
.csparam vdda_level={vdd}
.csparam vdd18_half={vdd18/2}
.csparam waves={waves}
.csparam reltol_run={reltol_run}
.csparam xmu_run={xmu_run}
.csparam gear_run={gear_run}

* Device bypass is off, because with the extracted pump and bypass the start-up ran away to 47 V.
.options bypass=0

.control
set num_threads=1

* Restore the truncation error factor that XSPICE lowers from 7 to 1 once an A device is present
* The start-up then takes a sixth of the time points, and the tolerance study of the top note
* shows the settled output and the ratings unchanged.
set xtrtol=7
option reltol=$&reltol_run xmu=$&xmu_run

* Integrate with Gear instead of the damped trapezoidal rule when asked, for the integrator study
if $&gear_run > 0
  option method=gear
end

* Save only what the figures and the stress measures read
save vout cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_ready xdut.strobe xdut.clk vdda#branch vvdd18#branch
save xdut.cmp xdut.xbuf_cmp.a_27_47 cal_cmp
.include ../build/stress/top_saves.inc
tran 5n $&tend

* Write the curve vectors when asked
if waves > 0
  set filetype=ascii
  write topup_waves.raw vout cal_ready cal_trim4 cal_trim3 xdut.clk
end

* Ready flag and the end of the start wait, where the search sets the MSB
meas tran ready_time when v(cal_ready)=$&vdd18_half rise=1
meas tran first_trial when v(cal_trim4)=$&vdd18_half rise=1
let ready_us = ready_time*1e6
let first_trial_us = first_trial*1e6
print ready_us first_trial_us

* No strobe and no DONE during the start wait
meas tran strobe_peak max v(xdut.strobe)
meas tran done_peak max v(cal_done)
let start_strobes = strobe_peak gt vdd18_half
let start_done = done_peak gt vdd18_half
print start_strobes start_done

* Output at the end of the start wait, and its settling
* Three 1 us averages of VOUT end 16 us, 8 us and 0 us before the MSB is set, and
* scripts/settle.py takes the distance of the last from the value that they approach.
let late_end = first_trial
let late_start = late_end - 1u
let middle_end = first_trial - 8u
let middle_start = middle_end - 1u
let early_end = first_trial - 16u
let early_start = early_end - 1u
meas tran vout_early avg v(vout) from=$&early_start to=$&early_end
meas tran vout_middle avg v(vout) from=$&middle_start to=$&middle_end
meas tran vout_late avg v(vout) from=$&late_start to=$&late_end
echo settle > settle.txt
echo "settle start $&first_trial $&vout_early $&vout_middle $&vout_late" >> settle.txt
let vout_start_v = vout_late
print vout_start_v

* Clock over 50 periods before the MSB
let clock_half = vdda_level/2
let clock_from = first_trial - 8u
meas tran clock_span trig v(xdut.clk) val=$&clock_half td=$&clock_from rise=1 targ v(xdut.clk) val=$&clock_half td=$&clock_from rise=51
let fclk_mhz = 50/clock_span/1e6
print fclk_mhz

* Time points before reset release and after it
let time_points = length(time)
let points_before_reset = mean(time lt 12u)*time_points
print time_points points_before_reset

* Comparator buffer peaks
meas tran buffer_gate_peak max v(xdut.xbuf_cmp.a_27_47)
meas tran buffer_output_dip min v(cal_cmp)
meas tran comparator_output_peak max v(xdut.cmp)

* Device stress over the whole run
.include ../build/stress/top.inc
rusage time traniter tranpoints
.endc
.end
