VCO start-up at the top control current, under three integration methods
.include ../blocks/bias.spice
.include ../blocks/gmctrl.spice
.include ../blocks/tdac.spice
.include ../blocks/vco.spice
.include ../blocks/comp.spice
.include ../blocks/drvreg.spice

.param vdd18=1.8
.param tend=15u

* Supplies ramp as in the power-up testbench: from 1 us to 11 us, through 1 Ohm
vvdda vdda_source 0 pwl(0 0 1u 0 11u {vdd})
rvdda vdda_source vdda 1
vvdd18 vdd18_source 0 pwl(0 0 1u 0 11u {vdd18})
rvdd18 vdd18_source vdd18 1
vref vref_source 0 1.2
rvref vref_source vref 10k

* Controller at its top current: the divider tap at 0 V, as at power-up with VOUT at 0 V
vfb vfb 0 0

* DAC at full scale: code 31 and the half-LSB round cell on
* The logic levels follow VDD18, as the interface buffers do.
etrim4 trim4 0 vdd18 0 1
etrim3 trim3 0 vdd18 0 1
etrim2 trim2 0 vdd18 0 1
etrim1 trim1 0 vdd18 0 1
etrim0 trim0 0 vdd18 0 1
edone done 0 vdd18 0 1

* Bias, controller, DAC and VCO as the top level wires them
xbias vdda vdd18 vref ib_ctl ib_drv ib_dac ib_comp ready run 0 bias
xgmctrl vdda vref vfb ib_ctl ictl 0 gmctrl
xtdac vdda vdd18 ib_dac trim4 trim3 trim2 trim1 trim0 done ictl 0 tdac
xvco vdda ictl run clk 0 vco

* The driver regulator and the comparator take their bias currents, as in the top level
xdrvreg vdda vref ib_drv vdrv 0 drvreg
xcomp vdd18 vref vref strobe ib_comp done cmp 0 comp
vstrobe strobe 0 0
cw_vdrv vdrv 0 100f ; wire load estimate, driver rail

* Pump clock input and wire loads, as in the top level
xclk_load clk 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cw_clk clk 0 40f ; wire load estimate
cw_ictl ictl 0 30f ; wire load estimate
cw_run run 0 20f ; wire load estimate

.csparam tend={tend}
.csparam vdda_level={vdd}

.control
set num_threads=1
* Each transient opens a new plot, so the results are kept in shell variables.
set started_count = 0
set start_worst = 0

* The same power-up under the trapezoidal rule, the damped trapezoid of the top testbenches and Gear
* The time step is left to each integrator, with the 5 ns print step of the top testbenches.
foreach run 1 2 3
  if $run = 1
    set integrator = trap_undamped
    option method=trap xmu=0.5
  end
  if $run = 2
    set integrator = trap_damped
    option method=trap xmu=0.35
  end
  if $run = 3
    set integrator = gear
    option method=gear
  end
  save clk run
  tran 5n $&tend
  let vdda_level = $&vdda_level
  let late_start = $&tend - 2u

  * Supply and bias up: the bias block raises run, which releases the ring
  * A failed measure leaves its vector as it was, so each starts at -1.
  let t_up = -1
  let t_rise = -1
  let t_fall = -1
  let t_late = -1
  meas tran t_up when v(run)=$&vdda_level/2 rise=1
  if t_up > 0
    * Full swing: the third rise through 90 % and the third fall through 10 % of VDDA after release
    meas tran t_rise when v(clk)=$&vdda_level*0.9 rise=3 td=$&t_up
    meas tran t_fall when v(clk)=$&vdda_level*0.1 fall=3 td=$&t_up
    * Still running at the end: five rises through half of VDDA in the last 2 us
    meas tran t_late when v(clk)=$&vdda_level/2 rise=5 td=$&late_start
  end
  let started = (t_up gt 0)*(t_rise gt 0)*(t_fall gt 0)*(t_late gt 0)
  if started > 0
    let t_full = (t_rise gt t_fall)*t_rise + (t_rise le t_fall)*t_fall
    let start_method_us = 1e6*(t_full - t_up)
    let up_us = 1e6*t_up
    echo "vcostart: $integrator: run up at $&up_us us, full swing $&start_method_us us later"
    let count = $started_count + 1
    set started_count = "$&count"
    let worst = $start_worst
    if start_method_us > worst
      set start_worst = "$&start_method_us"
    end
  else
    echo "vcostart: $integrator: no full-swing clock after run rose, or none in the last 2 us"
  end
end

* The figure is printed only when all three methods started the ring, so a ring that stays still
* leaves the row without a value, which fails it.
echo "vcostart: $started_count of 3 methods started the ring"
if $started_count = 3
  let start_us = $start_worst
  print start_us
end
.endc
.end
