Trim step at VOUT over every code
.include ../blocks/bias.spice
.include ../blocks/gmctrl.spice
.include ../blocks/vco.spice
.include ../blocks/tdac.spice
.include ../blocks/comp.spice
.include ../blocks/drvreg.spice

.param vdd18=1.8
.param beta=0.15

* Supplies and reference
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 1
vvdd18 vdd18_source 0 {vdd18}
rvdd18 vdd18_source vdd18 1
vref vref_source 0 1.2
rvref vref_source vref 10k

* Divider tap through its own impedance, set by a DC servo that holds the control current
* The servo stands in for the pump and divider, which close the loop in the product.
vop ictl_op 0 1.0
vgain servo_gain 0 0
efb vfb_source 0 vol='min(max(1.2 + v(servo_gain)*(v(ictl) - v(ictl_op)), 0.9), 1.5)'
rfb vfb_source vfb 510k

* Trim code and logic levels
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vdone done 0 0
vstrobe strobe 0 0

* Controller, DAC and VCO with their bias
xbias vdda vdd18 vref ib_ctl ib_drv ib_dac ib_comp ready run 0 bias
xgmctrl vdda vref vfb ib_ctl ictl 0 gmctrl
xtdac vdda vdd18 ib_dac trim4 trim3 trim2 trim1 trim0 done ictl 0 tdac
* The ring's start hold is released (run at VDDA), as it is in operation: this bench solves DC points.
* With the bias block's run flag here, trimstep took about four times as long and found false
* operating points at ss_cold (VCO note); which solution those points took was not read.
xvco vdda ictl vdda clk 0 vco
xcomp vdd18 vfb vref strobe ib_comp done cmp 0 comp
xdrvreg vdda vref ib_drv vdrv 0 drvreg

* Next-stage loads
* wire load estimate, pump clock input and its route
cclk clk 0 50f
cready ready 0 5f
ccmp cmp 0 5f

.csparam vdd18_level={vdd18}
.csparam beta={beta}

* Go straight to gmin stepping, because plain Newton fails at every code with the servo closed
* Hold each operating point to reltol 1e-4. At 1e-3 gmin and source stepping failed at one code
* of a few seeds, whose unconverged point read as a step of up to 63 mV, and at 1e-5 at others.
* A point that still fails is solved once more below, and a run with a point left off fails.
.options noopiter reltol=1e-4

.control
set num_threads=1
set vdd18_value = "$&vdd18_level"
set beta_value = "$&beta"

* Operating point at code 12 with vfb at VREF
alter vtrim3 dc = $vdd18_value
alter vtrim2 dc = $vdd18_value
op
let ictl_op = v(ictl)
set ictl_op_value = "$&ictl_op"
echo "operating point: ictl at $&ictl_op V"
alter vop dc = $&ictl_op
alter vgain dc = 200

* Find the vfb that gives that control current at every code
* Each op opens a new plot, so the loop keeps its state in shell variables.
set code_value = 0
set previous_value = 0
set step_max_value = 0
set servo_max_value = 0
let code = 0
while code < 32
  let bit4 = floor(code/16)
  let bit3 = floor((code - 16*bit4)/8)
  let bit2 = floor((code - 16*bit4 - 8*bit3)/4)
  let bit1 = floor((code - 16*bit4 - 8*bit3 - 4*bit2)/2)
  let bit0 = code - 16*bit4 - 8*bit3 - 4*bit2 - 2*bit1
  let level4 = bit4*$vdd18_value
  let level3 = bit3*$vdd18_value
  let level2 = bit2*$vdd18_value
  let level1 = bit1*$vdd18_value
  let level0 = bit0*$vdd18_value
  alter vtrim4 dc = $&level4
  alter vtrim3 dc = $&level3
  alter vtrim2 dc = $&level2
  alter vtrim1 dc = $&level1
  alter vtrim0 dc = $&level0
  op
  let code = $code_value
  let balance = v(vfb)
  let control = v(ictl)

  * Check the point against the servo's own law, and solve it once more at a looser tolerance if off
  * An operating point that did not converge is kept without an error, and there vfb leaves the law.
  let servo_mv = 1000*abs(balance - (1.2 + 200*(control - $ictl_op_value)))
  if servo_mv > 0.1
    echo "code $&code: point off the servo's law by $&servo_mv mV, solved again at reltol 3e-4"
    option reltol=3e-4
    op
    option reltol=1e-4
    let code = $code_value
    let balance = v(vfb)
    let control = v(ictl)
    let servo_mv = 1000*abs(balance - (1.2 + 200*(control - $ictl_op_value)))
  end
  let step_mv = 1000*abs(balance - $previous_value)/$beta_value
  let step_max = $step_max_value
  let servo_max = $servo_max_value
  if servo_mv > servo_max
    set servo_max_value = "$&servo_mv"
  end
  if code > 0
    if step_mv > step_max
      set step_max_value = "$&step_mv"
    end
  end
  echo "code $&code: vfb $&balance V, ictl $&control V"
  set previous_value = "$&balance"
  let code = code + 1
  set code_value = "$&code"
end
let step_mv = $step_max_value
let servo_error_mv = $servo_max_value

* Void the run when any point is off the servo's law by more than 0.1 mV at vfb
* Dividing by zero stops ngspice with an error.
let servo_check = 1/(servo_error_mv lt 0.1)
print step_mv servo_error_mv
.endc
.end
