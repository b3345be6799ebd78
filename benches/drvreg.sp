Driver rail regulator loop gain
.include ../blocks/drvreg.spice

* One regulator opened between vdrv and the divider top: 1 MH carries the DC operating point and
* 1 F carries the test signal. The load is a resistor to iload at 3.1 V, with 5 pF for the bottom
* plates seen through the on drivers. iload = 0 is the pump with its clock held (the VCO stopped
* while run is low), whose drivers draw nA; 10u and 50u stand for the clock starting, and 150u
* and 250u for the running pump.
.subckt opened_drvreg vdrv vsense inject supply=3.3 iload=150u
vvdda vdda_source 0 {supply}
rvdda vdda_source vdda 1
vref vref_source 0 1.2
rref vref_source vref 10k
iib ib 0 1u
rib ib 0 50meg
xreg vdda vref ib vdrv vsense 0 drvreg_core
lbreak vdrv vsense 1meg
cbreak vsense inject 1
vinject inject 0 dc 0 ac 1
rload vdrv 0 {3.1/max(iload, 1p)}
cload vdrv 0 5p
.ends opened_drvreg

* Loops at 3.3 V (a), 3.6 V (b) and the corner's own supply (c), each from no load to 250 uA

xloop_a0 vdrv_a0 vsense_a0 inject_a0 opened_drvreg supply=3.3 iload=0
xloop_a1 vdrv_a1 vsense_a1 inject_a1 opened_drvreg supply=3.3 iload=10u
xloop_a2 vdrv_a2 vsense_a2 inject_a2 opened_drvreg supply=3.3 iload=50u
xloop_a3 vdrv_a3 vsense_a3 inject_a3 opened_drvreg supply=3.3 iload=150u
xloop_a4 vdrv_a4 vsense_a4 inject_a4 opened_drvreg supply=3.3 iload=250u
xloop_b0 vdrv_b0 vsense_b0 inject_b0 opened_drvreg supply=3.6 iload=0
xloop_b1 vdrv_b1 vsense_b1 inject_b1 opened_drvreg supply=3.6 iload=10u
xloop_b2 vdrv_b2 vsense_b2 inject_b2 opened_drvreg supply=3.6 iload=50u
xloop_b3 vdrv_b3 vsense_b3 inject_b3 opened_drvreg supply=3.6 iload=150u
xloop_b4 vdrv_b4 vsense_b4 inject_b4 opened_drvreg supply=3.6 iload=250u
xloop_c0 vdrv_c0 vsense_c0 inject_c0 opened_drvreg supply={vdd} iload=0
xloop_c1 vdrv_c1 vsense_c1 inject_c1 opened_drvreg supply={vdd} iload=10u
xloop_c2 vdrv_c2 vsense_c2 inject_c2 opened_drvreg supply={vdd} iload=50u
xloop_c3 vdrv_c3 vsense_c3 inject_c3 opened_drvreg supply={vdd} iload=150u
xloop_c4 vdrv_c4 vsense_c4 inject_c4 opened_drvreg supply={vdd} iload=250u

* The same regulator closed at the corner's supply, for its output and quiescent current
vvdda_q vdda_q_source 0 {vdd}
rvdda_q vdda_q_source vdda_q 1
vref_q vref_q_source 0 1.2
rref_q vref_q_source vref_q 10k
iib_q ib_q 0 1u
rib_q ib_q 0 50meg
xreg_q vdda_q vref_q ib_q vdrv_q 0 drvreg
vload_q vdrv_q load_q 0
rload_q load_q 0 {3.1/150u}
vvdda_h vdda_h_source 0 {vdd}
rvdda_h vdda_h_source vdda_h 1
vref_h vref_h_source 0 1.2
rref_h vref_h_source vref_h 10k
iib_h ib_h 0 1u
rib_h ib_h 0 50meg
xreg_h vdda_h vref_h ib_h vdrv_h 0 drvreg
rload_h vdrv_h 0 {3.1/250u}
vvdda_n vdda_n_source 0 {vdd}
rvdda_n vdda_n_source vdda_n 1
vref_n vref_n_source 0 1.2
rref_n vref_n_source vref_n 10k
iib_n ib_n 0 1u
rib_n ib_n 0 50meg
xreg_n vdda_n vref_n ib_n vdrv_n 0 drvreg

.control
set num_threads=1

save v(vdrv_a0) v(vsense_a0) v(vdrv_a1) v(vsense_a1) v(vdrv_a2) v(vsense_a2) v(vdrv_a3) v(vsense_a3) v(vdrv_a4) v(vsense_a4) v(vdrv_b0) v(vsense_b0) v(vdrv_b1) v(vsense_b1) v(vdrv_b2) v(vsense_b2) v(vdrv_b3) v(vsense_b3) v(vdrv_b4) v(vsense_b4) v(vdrv_c0) v(vsense_c0) v(vdrv_c1) v(vsense_c1) v(vdrv_c2) v(vsense_c2) v(vdrv_c3) v(vsense_c3) v(vdrv_c4) v(vsense_c4) v(vdrv_q) v(vdrv_h) v(vdrv_n) v(vdda_q) i(vvdda_q) i(vload_q) i(vvdda_n)

* Operating point at {vdd}
op
let vdrv_v = v(vdrv_q)
let vdrv_heavy_v = v(vdrv_h)
let vdrv_noload_v = v(vdrv_n)
let vdda_v = v(vdda_q)
let iq_ua = (-i(vvdda_q) - i(vload_q))*1e6
let iq_noload_ua = -i(vvdda_n)*1e6
print vdrv_v vdrv_heavy_v vdrv_noload_v iq_ua iq_noload_ua

* Phase margin of every loop, at its first unity-gain crossing
* The loops at {vdd} count only where that supply leaves room to regulate (at least 3.2 V).
* A sentinel below -900 marks a loop whose gain never crosses unity, so no margin is printed. A loop
* whose gain comes back to unity above 1.05 times its first crossing (late_db, the highest gain
* there) also leaves the margin unprinted.
* light_margin_deg is the worst loop with at most 50 uA of load.
ac dec 40 100 1g
let worst = 1000
let light = 1000

let gain_a0 = -v(vdrv_a0)/v(vsense_a0)
let gain_db_a0 = db(gain_a0)
let phase_a0 = cph(gain_a0)*180/pi
let unity_phase_a0 = -999
meas ac unity_phase_a0 find phase_a0 when gain_db_a0=0 fall=1
let unity_hz_a0 = 1e9
meas ac unity_hz_a0 when gain_db_a0=0 fall=1
let from_a0 = unity_hz_a0*1.05
meas ac late_db_a0 max gain_db_a0 from=$&from_a0 to=1g
let margin_a0 = unity_phase_a0 + 180*(unity_phase_a0 gt -900) - 2000*(late_db_a0 ge 0)
let worst = (worst + margin_a0 - abs(worst - margin_a0))/2
let light = (light + margin_a0 - abs(light - margin_a0))/2
print margin_a0

let gain_a1 = -v(vdrv_a1)/v(vsense_a1)
let gain_db_a1 = db(gain_a1)
let phase_a1 = cph(gain_a1)*180/pi
let unity_phase_a1 = -999
meas ac unity_phase_a1 find phase_a1 when gain_db_a1=0 fall=1
let unity_hz_a1 = 1e9
meas ac unity_hz_a1 when gain_db_a1=0 fall=1
let from_a1 = unity_hz_a1*1.05
meas ac late_db_a1 max gain_db_a1 from=$&from_a1 to=1g
let margin_a1 = unity_phase_a1 + 180*(unity_phase_a1 gt -900) - 2000*(late_db_a1 ge 0)
let worst = (worst + margin_a1 - abs(worst - margin_a1))/2
let light = (light + margin_a1 - abs(light - margin_a1))/2
print margin_a1

let gain_a2 = -v(vdrv_a2)/v(vsense_a2)
let gain_db_a2 = db(gain_a2)
let phase_a2 = cph(gain_a2)*180/pi
let unity_phase_a2 = -999
meas ac unity_phase_a2 find phase_a2 when gain_db_a2=0 fall=1
let unity_hz_a2 = 1e9
meas ac unity_hz_a2 when gain_db_a2=0 fall=1
let from_a2 = unity_hz_a2*1.05
meas ac late_db_a2 max gain_db_a2 from=$&from_a2 to=1g
let margin_a2 = unity_phase_a2 + 180*(unity_phase_a2 gt -900) - 2000*(late_db_a2 ge 0)
let worst = (worst + margin_a2 - abs(worst - margin_a2))/2
let light = (light + margin_a2 - abs(light - margin_a2))/2
print margin_a2

let gain_a3 = -v(vdrv_a3)/v(vsense_a3)
let gain_db_a3 = db(gain_a3)
let phase_a3 = cph(gain_a3)*180/pi
let unity_phase_a3 = -999
meas ac unity_phase_a3 find phase_a3 when gain_db_a3=0 fall=1
let unity_hz_a3 = 1e9
meas ac unity_hz_a3 when gain_db_a3=0 fall=1
let from_a3 = unity_hz_a3*1.05
meas ac late_db_a3 max gain_db_a3 from=$&from_a3 to=1g
let margin_a3 = unity_phase_a3 + 180*(unity_phase_a3 gt -900) - 2000*(late_db_a3 ge 0)
let worst = (worst + margin_a3 - abs(worst - margin_a3))/2
print margin_a3

let gain_a4 = -v(vdrv_a4)/v(vsense_a4)
let gain_db_a4 = db(gain_a4)
let phase_a4 = cph(gain_a4)*180/pi
let unity_phase_a4 = -999
meas ac unity_phase_a4 find phase_a4 when gain_db_a4=0 fall=1
let unity_hz_a4 = 1e9
meas ac unity_hz_a4 when gain_db_a4=0 fall=1
let from_a4 = unity_hz_a4*1.05
meas ac late_db_a4 max gain_db_a4 from=$&from_a4 to=1g
let margin_a4 = unity_phase_a4 + 180*(unity_phase_a4 gt -900) - 2000*(late_db_a4 ge 0)
let worst = (worst + margin_a4 - abs(worst - margin_a4))/2
print margin_a4

let gain_b0 = -v(vdrv_b0)/v(vsense_b0)
let gain_db_b0 = db(gain_b0)
let phase_b0 = cph(gain_b0)*180/pi
let unity_phase_b0 = -999
meas ac unity_phase_b0 find phase_b0 when gain_db_b0=0 fall=1
let unity_hz_b0 = 1e9
meas ac unity_hz_b0 when gain_db_b0=0 fall=1
let from_b0 = unity_hz_b0*1.05
meas ac late_db_b0 max gain_db_b0 from=$&from_b0 to=1g
let margin_b0 = unity_phase_b0 + 180*(unity_phase_b0 gt -900) - 2000*(late_db_b0 ge 0)
let worst = (worst + margin_b0 - abs(worst - margin_b0))/2
let light = (light + margin_b0 - abs(light - margin_b0))/2
print margin_b0

let gain_b1 = -v(vdrv_b1)/v(vsense_b1)
let gain_db_b1 = db(gain_b1)
let phase_b1 = cph(gain_b1)*180/pi
let unity_phase_b1 = -999
meas ac unity_phase_b1 find phase_b1 when gain_db_b1=0 fall=1
let unity_hz_b1 = 1e9
meas ac unity_hz_b1 when gain_db_b1=0 fall=1
let from_b1 = unity_hz_b1*1.05
meas ac late_db_b1 max gain_db_b1 from=$&from_b1 to=1g
let margin_b1 = unity_phase_b1 + 180*(unity_phase_b1 gt -900) - 2000*(late_db_b1 ge 0)
let worst = (worst + margin_b1 - abs(worst - margin_b1))/2
let light = (light + margin_b1 - abs(light - margin_b1))/2
print margin_b1

let gain_b2 = -v(vdrv_b2)/v(vsense_b2)
let gain_db_b2 = db(gain_b2)
let phase_b2 = cph(gain_b2)*180/pi
let unity_phase_b2 = -999
meas ac unity_phase_b2 find phase_b2 when gain_db_b2=0 fall=1
let unity_hz_b2 = 1e9
meas ac unity_hz_b2 when gain_db_b2=0 fall=1
let from_b2 = unity_hz_b2*1.05
meas ac late_db_b2 max gain_db_b2 from=$&from_b2 to=1g
let margin_b2 = unity_phase_b2 + 180*(unity_phase_b2 gt -900) - 2000*(late_db_b2 ge 0)
let worst = (worst + margin_b2 - abs(worst - margin_b2))/2
let light = (light + margin_b2 - abs(light - margin_b2))/2
print margin_b2

let gain_b3 = -v(vdrv_b3)/v(vsense_b3)
let gain_db_b3 = db(gain_b3)
let phase_b3 = cph(gain_b3)*180/pi
let unity_phase_b3 = -999
meas ac unity_phase_b3 find phase_b3 when gain_db_b3=0 fall=1
let unity_hz_b3 = 1e9
meas ac unity_hz_b3 when gain_db_b3=0 fall=1
let from_b3 = unity_hz_b3*1.05
meas ac late_db_b3 max gain_db_b3 from=$&from_b3 to=1g
let margin_b3 = unity_phase_b3 + 180*(unity_phase_b3 gt -900) - 2000*(late_db_b3 ge 0)
let worst = (worst + margin_b3 - abs(worst - margin_b3))/2
print margin_b3

let gain_b4 = -v(vdrv_b4)/v(vsense_b4)
let gain_db_b4 = db(gain_b4)
let phase_b4 = cph(gain_b4)*180/pi
let unity_phase_b4 = -999
meas ac unity_phase_b4 find phase_b4 when gain_db_b4=0 fall=1
let unity_hz_b4 = 1e9
meas ac unity_hz_b4 when gain_db_b4=0 fall=1
let from_b4 = unity_hz_b4*1.05
meas ac late_db_b4 max gain_db_b4 from=$&from_b4 to=1g
let margin_b4 = unity_phase_b4 + 180*(unity_phase_b4 gt -900) - 2000*(late_db_b4 ge 0)
let worst = (worst + margin_b4 - abs(worst - margin_b4))/2
print margin_b4

if op1.vdda_v ge 3.2
  let gain_c0 = -v(vdrv_c0)/v(vsense_c0)
  let gain_db_c0 = db(gain_c0)
  let phase_c0 = cph(gain_c0)*180/pi
  let unity_phase_c0 = -999
  meas ac unity_phase_c0 find phase_c0 when gain_db_c0=0 fall=1
  let unity_hz_c0 = 1e9
meas ac unity_hz_c0 when gain_db_c0=0 fall=1
let from_c0 = unity_hz_c0*1.05
meas ac late_db_c0 max gain_db_c0 from=$&from_c0 to=1g
  let margin_c0 = unity_phase_c0 + 180*(unity_phase_c0 gt -900) - 2000*(late_db_c0 ge 0)
  let worst = (worst + margin_c0 - abs(worst - margin_c0))/2
  let light = (light + margin_c0 - abs(light - margin_c0))/2
  print margin_c0
end

if op1.vdda_v ge 3.2
  let gain_c1 = -v(vdrv_c1)/v(vsense_c1)
  let gain_db_c1 = db(gain_c1)
  let phase_c1 = cph(gain_c1)*180/pi
  let unity_phase_c1 = -999
  meas ac unity_phase_c1 find phase_c1 when gain_db_c1=0 fall=1
  let unity_hz_c1 = 1e9
meas ac unity_hz_c1 when gain_db_c1=0 fall=1
let from_c1 = unity_hz_c1*1.05
meas ac late_db_c1 max gain_db_c1 from=$&from_c1 to=1g
  let margin_c1 = unity_phase_c1 + 180*(unity_phase_c1 gt -900) - 2000*(late_db_c1 ge 0)
  let worst = (worst + margin_c1 - abs(worst - margin_c1))/2
  let light = (light + margin_c1 - abs(light - margin_c1))/2
  print margin_c1
end

if op1.vdda_v ge 3.2
  let gain_c2 = -v(vdrv_c2)/v(vsense_c2)
  let gain_db_c2 = db(gain_c2)
  let phase_c2 = cph(gain_c2)*180/pi
  let unity_phase_c2 = -999
  meas ac unity_phase_c2 find phase_c2 when gain_db_c2=0 fall=1
  let unity_hz_c2 = 1e9
meas ac unity_hz_c2 when gain_db_c2=0 fall=1
let from_c2 = unity_hz_c2*1.05
meas ac late_db_c2 max gain_db_c2 from=$&from_c2 to=1g
  let margin_c2 = unity_phase_c2 + 180*(unity_phase_c2 gt -900) - 2000*(late_db_c2 ge 0)
  let worst = (worst + margin_c2 - abs(worst - margin_c2))/2
  let light = (light + margin_c2 - abs(light - margin_c2))/2
  print margin_c2
end

if op1.vdda_v ge 3.2
  let gain_c3 = -v(vdrv_c3)/v(vsense_c3)
  let gain_db_c3 = db(gain_c3)
  let phase_c3 = cph(gain_c3)*180/pi
  let unity_phase_c3 = -999
  meas ac unity_phase_c3 find phase_c3 when gain_db_c3=0 fall=1
  let unity_hz_c3 = 1e9
meas ac unity_hz_c3 when gain_db_c3=0 fall=1
let from_c3 = unity_hz_c3*1.05
meas ac late_db_c3 max gain_db_c3 from=$&from_c3 to=1g
  let margin_c3 = unity_phase_c3 + 180*(unity_phase_c3 gt -900) - 2000*(late_db_c3 ge 0)
  let worst = (worst + margin_c3 - abs(worst - margin_c3))/2
  print margin_c3
end

if op1.vdda_v ge 3.2
  let gain_c4 = -v(vdrv_c4)/v(vsense_c4)
  let gain_db_c4 = db(gain_c4)
  let phase_c4 = cph(gain_c4)*180/pi
  let unity_phase_c4 = -999
  meas ac unity_phase_c4 find phase_c4 when gain_db_c4=0 fall=1
  let unity_hz_c4 = 1e9
meas ac unity_hz_c4 when gain_db_c4=0 fall=1
let from_c4 = unity_hz_c4*1.05
meas ac late_db_c4 max gain_db_c4 from=$&from_c4 to=1g
  let margin_c4 = unity_phase_c4 + 180*(unity_phase_c4 gt -900) - 2000*(late_db_c4 ge 0)
  let worst = (worst + margin_c4 - abs(worst - margin_c4))/2
  print margin_c4
end

if worst gt -900
  let phase_margin_deg = worst
  let light_margin_deg = light
  print phase_margin_deg light_margin_deg
else
  echo "no unity-gain crossing in a regulating loop"
end
.endc
.end
