ORIVA calibration from the settled loop
.include ../blocks/oriva.spice

* Corner defaults and run length
* The search decides at 38.5, 71.5, 104.5, 137.5 and 170.5 us and raises DONE at 171.5 us.
.param vdd18=1.8
.param tend=202u
.param reltol_run=1e-3
* Largest step: with 5 ns the output wandered by a few mV on the integration alone (drvreg note), and
* a decision at tt read as unsettled; with 2 ns every decision settles (top note, Numerical settings).
.param tstep_run=2n
.param xmu_run=0.35
.param gear_run=0

* Waveforms for the datasheet curves (make curves), off in CI
.param waves=0

* Supplies and reference at their levels
vdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvdd18 vdd18_source 0 {vdd18}
rvdd18 vdd18_source vdd18 1
vref vref_source 0 1.2
rvref vref_source vref 10k

* Calibration clock, and reset released after 1 us
vclk clk 0 pulse(0 {vdd18} 0.5u 2n 2n 0.498u 1u)
vrst rst_n 0 pwl(0 0 1u 0 1.002u {vdd18})

* Output load, 10 uA at 8.00 V
rload vout 0 800k

* Device under test
xdut vdda vdd18 0 vref vout cal_strobe cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 cal_cmp cal_ready oriva

* Trim search RTL through Icarus
* The loop starts settled at the reset code, where the topup testbench shows it at the end of the
* product's 128-cycle start wait, so this build of the RTL waits 4 cycles before the MSB. Its bit
* wait is the product's 32 cycles.
* The input bridge has one threshold, because a band would pass X and 0-X-1 counts as two clock edges.
ain [clk rst_n cal_ready cal_cmp] [d_clk d_rst_n d_ready d_cmp] cal_in
.model cal_in adc_bridge in_low={vdd18/2} in_high={vdd18/2}
acal [d_clk d_rst_n d_ready d_cmp] [d_strobe d_done d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] cal_logic
.model cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/oriva_cal_quick_start.vvp"]
aout [d_strobe d_done d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] [cal_strobe cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0] cal_out
.model cal_out dac_bridge out_low=0 out_high={vdd18} t_rise=0.5n t_fall=0.5n

* Search inputs, a flip-flop pin and its route each
ccmp_pin cal_cmp 0 20f
cready_pin cal_ready 0 20f

* Start every node at the loop settled on the reset code 01100 with DONE low
.include cal_snapshot.inc

.csparam tend={tend}
.csparam vdd18_level={vdd18}
.csparam vdda_level={vdd}
.csparam vdd18_half={vdd18/2}
.csparam waves={waves}
.csparam reltol_run={reltol_run}
.csparam tstep_run={tstep_run}
.csparam xmu_run={xmu_run}
.csparam gear_run={gear_run}

* Device bypass is off, because with the extracted pump and bypass the start-up ran away to 47 V.
.options bypass=0

.control
set num_threads=1

* Restore the truncation error factor that XSPICE lowers from 7 to 1 once an A device is present
* The calibration's settled loop then takes a third of the time points, and the tolerance study
* of the top note shows the code, the error and the ratings unchanged.
set xtrtol=7
option reltol=$&reltol_run xmu=$&xmu_run

* Integrate with Gear instead of the damped trapezoidal rule when asked, for the integrator study
if $&gear_run > 0
  option method=gear
end

* Save only what the figures and the stress measures read
save vout cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 xdut.strobe xdut.clk vdda#branch vvdd18#branch
save xdut.cmp xdut.xbuf_cmp.a_27_47 cal_cmp
.include ../build/stress/top_saves.inc
tran $&tstep_run $&tend

* Write the curve vectors when asked
if waves > 0
  set filetype=ascii
  write top_waves.raw vout cal_done cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0 xdut.strobe
end

* Calibration end and output
meas tran tdone when v(cal_done)=$&vdd18_half rise=1
let window_start = tend - 20u
meas tran vout_mean avg v(vout) from=$&window_start to=$&tend
let vout_error_mv = abs(vout_mean - 8.0)*1000
let vout_v = vout_mean
print vout_error_mv vout_v
meas tran done_level find v(cal_done) at=$&tend
let cal_done = done_level gt vdd18_half
print cal_done

* Final code
meas tran code4 find v(cal_trim4) at=$&tend
meas tran code3 find v(cal_trim3) at=$&tend
meas tran code2 find v(cal_trim2) at=$&tend
meas tran code1 find v(cal_trim1) at=$&tend
meas tran code0 find v(cal_trim0) at=$&tend
let final_code = 16*(code4 gt vdd18_half) + 8*(code3 gt vdd18_half) + 4*(code2 gt vdd18_half) + 2*(code1 gt vdd18_half) + (code0 gt vdd18_half)
print final_code

* Output settling at each decision
* Three 1 us averages of VOUT end 16 us, 8 us and 0 us before each strobe, and scripts/settle.py
* takes the distance of the last from the value that they approach.
echo settle > settle.txt
let decision = 1
repeat 5
  meas tran strobe_time when v(xdut.strobe)=$&vdd18_half rise=$&decision
  let late_end = strobe_time
  let late_start = late_end - 1u
  let middle_end = strobe_time - 8u
  let middle_start = middle_end - 1u
  let early_end = strobe_time - 16u
  let early_start = early_end - 1u
  meas tran vout_early avg v(vout) from=$&early_start to=$&early_end
  meas tran vout_middle avg v(vout) from=$&middle_start to=$&middle_end
  meas tran vout_late avg v(vout) from=$&late_start to=$&late_end
  let bit_index = 5 - decision
  echo "settle bit$&bit_index $&strobe_time $&vout_early $&vout_middle $&vout_late" >> settle.txt
  let decision = decision + 1
end

* Strobes and code changes after DONE
let after_done = tdone + 0.5u
meas tran strobe_area integ v(xdut.strobe) from=$&after_done to=$&tend
let strobes_after_done = floor(strobe_area/(vdd18_level*1u) + 0.5)
print strobes_after_done
let code_changes_after_done = 0
foreach bit cal_trim4 cal_trim3 cal_trim2 cal_trim1 cal_trim0
  meas tran bit_high max v($bit) from=$&after_done to=$&tend
  meas tran bit_low min v($bit) from=$&after_done to=$&tend
  let code_changes_after_done = code_changes_after_done + ((bit_high - bit_low) gt vdd18_half)
end
print code_changes_after_done

* Supply current and efficiency after DONE
let current_start = tdone + 10u
meas tran idda avg vdda#branch from=$&current_start to=$&tend
meas tran idd18 avg vvdd18#branch from=$&current_start to=$&tend
let idd_ua = -(idda + idd18)*1e6
let vdda_ua = -idda*1e6
let vdd18_ua = -idd18*1e6
let efficiency_pct = 100*vout_mean*10u/(-idda*vdda_level - idd18*vdd18_level)
print idd_ua vdda_ua vdd18_ua efficiency_pct

* Settled clock over 50 periods
let clock_half = vdda_level/2
meas tran clock_span trig v(xdut.clk) val=$&clock_half td=$&window_start rise=1 targ v(xdut.clk) val=$&clock_half td=$&window_start rise=51
let fclk_mhz = 50/clock_span/1e6
print fclk_mhz

* Time points up to DONE and after it
let time_points = length(time)
let points_before_done = mean(time lt tdone)*time_points
print time_points points_before_done

* Comparator buffer peaks
meas tran buffer_gate_peak max v(xdut.xbuf_cmp.a_27_47)
meas tran buffer_output_dip min v(cal_cmp)
meas tran comparator_output_peak max v(xdut.cmp)

* Device stress over the whole run
.include ../build/stress/top.inc
rusage time traniter tranpoints
.endc
.end
