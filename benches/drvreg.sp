Driver rail regulator loop gain
.include ../blocks/drvreg.spice

* One regulator for each supply where it must regulate, each at a light and a heavy load
* The loop is opened between vdrv and the divider top: 1 MH carries the DC operating point
* and 1 F carries the test signal.

vvdda_a vdda_a_source 0 3.3
rvdda_a vdda_a_source vdda_a 1
vref_a vref_a_source 0 1.2
rref_a vref_a_source vref_a 10k
iib_a ib_a 0 1u
rib_a ib_a 0 50meg
xreg_a vdda_a vref_a ib_a vdrv_a vsense_a 0 drvreg_core
lbreak_a vdrv_a vsense_a 1meg
cbreak_a vsense_a inject_a 1
vinject_a inject_a 0 dc 0 ac 1
vload_a vdrv_a load_a 0
rload_a load_a 0 {3.1/150u}  ; pump drivers, average current
cload_a load_a 0 5p  ; bottom plates seen through the on driver

vvdda_b vdda_b_source 0 3.3
rvdda_b vdda_b_source vdda_b 1
vref_b vref_b_source 0 1.2
rref_b vref_b_source vref_b 10k
iib_b ib_b 0 1u
rib_b ib_b 0 50meg
xreg_b vdda_b vref_b ib_b vdrv_b vsense_b 0 drvreg_core
lbreak_b vdrv_b vsense_b 1meg
cbreak_b vsense_b inject_b 1
vinject_b inject_b 0 dc 0 ac 1
vload_b vdrv_b load_b 0
rload_b load_b 0 {3.1/250u}
cload_b load_b 0 5p

vvdda_c vdda_c_source 0 3.6
rvdda_c vdda_c_source vdda_c 1
vref_c vref_c_source 0 1.2
rref_c vref_c_source vref_c 10k
iib_c ib_c 0 1u
rib_c ib_c 0 50meg
xreg_c vdda_c vref_c ib_c vdrv_c vsense_c 0 drvreg_core
lbreak_c vdrv_c vsense_c 1meg
cbreak_c vsense_c inject_c 1
vinject_c inject_c 0 dc 0 ac 1
vload_c vdrv_c load_c 0
rload_c load_c 0 {3.1/150u}
cload_c load_c 0 5p

vvdda_d vdda_d_source 0 3.6
rvdda_d vdda_d_source vdda_d 1
vref_d vref_d_source 0 1.2
rref_d vref_d_source vref_d 10k
iib_d ib_d 0 1u
rib_d ib_d 0 50meg
xreg_d vdda_d vref_d ib_d vdrv_d vsense_d 0 drvreg_core
lbreak_d vdrv_d vsense_d 1meg
cbreak_d vsense_d inject_d 1
vinject_d inject_d 0 dc 0 ac 1
vload_d vdrv_d load_d 0
rload_d load_d 0 {3.1/250u}
cload_d load_d 0 5p

vvdda_e vdda_e_source 0 {vdd}
rvdda_e vdda_e_source vdda_e 1
vref_e vref_e_source 0 1.2
rref_e vref_e_source vref_e 10k
iib_e ib_e 0 1u
rib_e ib_e 0 50meg
xreg_e vdda_e vref_e ib_e vdrv_e vsense_e 0 drvreg_core
lbreak_e vdrv_e vsense_e 1meg
cbreak_e vsense_e inject_e 1
vinject_e inject_e 0 dc 0 ac 1
vload_e vdrv_e load_e 0
rload_e load_e 0 {3.1/150u}
cload_e load_e 0 5p

vvdda_f vdda_f_source 0 {vdd}
rvdda_f vdda_f_source vdda_f 1
vref_f vref_f_source 0 1.2
rref_f vref_f_source vref_f 10k
iib_f ib_f 0 1u
rib_f ib_f 0 50meg
xreg_f vdda_f vref_f ib_f vdrv_f vsense_f 0 drvreg_core
lbreak_f vdrv_f vsense_f 1meg
cbreak_f vsense_f inject_f 1
vinject_f inject_f 0 dc 0 ac 1
vload_f vdrv_f load_f 0
rload_f load_f 0 {3.1/250u}
cload_f load_f 0 5p

.control
set num_threads=1
save v(vdrv_a) v(vsense_a) v(vdrv_b) v(vsense_b) v(vdrv_c) v(vsense_c) v(vdrv_d) v(vsense_d) v(vdrv_e) v(vsense_e) v(vdrv_f) v(vsense_f)
save i(vvdda_a) i(vload_a) i(vvdda_b) i(vload_b) i(vvdda_c) i(vload_c) i(vvdda_d) i(vload_d) i(vvdda_e) i(vload_e) i(vvdda_f) i(vload_f) v(vdda_e)

* Operating point at {vdd}
op
let vdrv_v = v(vdrv_e)
let vdrv_heavy_v = v(vdrv_f)
let vdda_v = v(vdda_e)
let iq_ua = (-i(vvdda_e) - i(vload_e))*1e6
print vdrv_v vdrv_heavy_v iq_ua

* Phase margin of every loop
* The loops at {vdd} count only where that supply leaves room to regulate.
* A sentinel below -900 marks a loop whose gain never crosses unity, so no margin is printed.
ac dec 40 100 1g
let worst = 1000

let gain_a = -v(vdrv_a)/v(vsense_a)
let gain_db_a = db(gain_a)
let phase_a = cph(gain_a)*180/pi
let unity_phase_a = -999
meas ac unity_phase_a find phase_a when gain_db_a=0 fall=1
let margin_a = unity_phase_a + 180*(unity_phase_a gt -900)
let worst = (worst + margin_a - abs(worst - margin_a))/2

let gain_b = -v(vdrv_b)/v(vsense_b)
let gain_db_b = db(gain_b)
let phase_b = cph(gain_b)*180/pi
let unity_phase_b = -999
meas ac unity_phase_b find phase_b when gain_db_b=0 fall=1
let margin_b = unity_phase_b + 180*(unity_phase_b gt -900)
let worst = (worst + margin_b - abs(worst - margin_b))/2

let gain_c = -v(vdrv_c)/v(vsense_c)
let gain_db_c = db(gain_c)
let phase_c = cph(gain_c)*180/pi
let unity_phase_c = -999
meas ac unity_phase_c find phase_c when gain_db_c=0 fall=1
let margin_c = unity_phase_c + 180*(unity_phase_c gt -900)
let worst = (worst + margin_c - abs(worst - margin_c))/2

let gain_d = -v(vdrv_d)/v(vsense_d)
let gain_db_d = db(gain_d)
let phase_d = cph(gain_d)*180/pi
let unity_phase_d = -999
meas ac unity_phase_d find phase_d when gain_db_d=0 fall=1
let margin_d = unity_phase_d + 180*(unity_phase_d gt -900)
let worst = (worst + margin_d - abs(worst - margin_d))/2

if op1.vdda_v ge 3.2
  let gain_e = -v(vdrv_e)/v(vsense_e)
  let gain_db_e = db(gain_e)
  let phase_e = cph(gain_e)*180/pi
  let unity_phase_e = -999
  meas ac unity_phase_e find phase_e when gain_db_e=0 fall=1
  let margin_e = unity_phase_e + 180*(unity_phase_e gt -900)
  let worst = (worst + margin_e - abs(worst - margin_e))/2
  print margin_e
end

if op1.vdda_v ge 3.2
  let gain_f = -v(vdrv_f)/v(vsense_f)
  let gain_db_f = db(gain_f)
  let phase_f = cph(gain_f)*180/pi
  let unity_phase_f = -999
  meas ac unity_phase_f find phase_f when gain_db_f=0 fall=1
  let margin_f = unity_phase_f + 180*(unity_phase_f gt -900)
  let worst = (worst + margin_f - abs(worst - margin_f))/2
  print margin_f
end

print margin_a margin_b margin_c margin_d
if worst gt -900
  let phase_margin_deg = worst
  print phase_margin_deg
else
  echo "no unity-gain crossing in a regulating loop"
end
.endc
.end
