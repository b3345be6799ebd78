Trim DAC codes, steps and code without VDD18
.include ../blocks/bias.spice
.include ../blocks/tdac.spice

* supplies, VDD18 held off until 30 us
vvdda vdda_src 0 pwl(0 0 1u 0 11u {vdd})
rvdda vdda_src vdda 10
vvdd18 vdd18_src 0 pwl(0 0 30u 0 31u {vdd18})
rvdd18 vdd18_src vdd18 10
vvref vref_src 0 1.2
rvref vref_src vref 10k

* trim counter from 40 us, one code every 4 us, done high for the second 32 codes
* Each code gets 4 us, because the 7.6 pF of unit gates on ib_dac settles with about 0.5 us.
vtrim0 trim0_src 0 pulse(0 {vdd18} 44u 0.2n 0.2n 3.9998u 8u)
rtrim0 trim0_src trim0 1k
vtrim1 trim1_src 0 pulse(0 {vdd18} 48u 0.2n 0.2n 7.9998u 16u)
rtrim1 trim1_src trim1 1k
vtrim2 trim2_src 0 pulse(0 {vdd18} 56u 0.2n 0.2n 15.9998u 32u)
rtrim2 trim2_src trim2 1k
vtrim3 trim3_src 0 pulse(0 {vdd18} 72u 0.2n 0.2n 31.9998u 64u)
rtrim3 trim3_src trim3 1k
vtrim4 trim4_src 0 pulse(0 {vdd18} 104u 0.2n 0.2n 63.9998u 128u)
rtrim4 trim4_src trim4 1k
vdone done_src 0 pwl(0 0 168u 0 168.0002u {vdd18})
rdone done_src done 1k

* bias, DAC and the VCO input diode
xbias vdda vdd18 vref ib_ctl ib_drv ib_dac ib_comp ready run 0 bias
xdut vdda vdd18 ib_dac trim4 trim3 trim2 trim1 trim0 done itrim 0 tdac
vmeas itrim ictl 0
xdiode ictl ictl 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xlctl lctl lctl vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 nf=1
vlctl lctl ib_ctl 0
xldrv ib_drv ib_drv vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
xlcomp ib_comp ib_comp vdd18 vdd18 sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
cready ready 0 5f

* full-scale copy for output compliance, held at code 31 with done high
vsup vsup_src 0 {vdd}
rsup vsup_src vsup 10
vsup18 vsup18_src 0 {vdd18}
rsup18 vsup18_src vsup18 10
isink sdac 0 1.92u
rsink sdac 0 1g
xfull vsup vsup18 sdac vsup18 vsup18 vsup18 vsup18 vsup18 vsup18 sout 0 tdac
vout sout 0 1.0

* Gear integration, because trapezoidal ringing corrupts the ammeter current
.option method=gear

.control
set num_threads=1

* sweep the output voltage at full scale
dc vout 0.6 1.3 0.05
let iout = i(vout)
meas dc i06 find iout at=0.6
meas dc i10 find iout at=1.0
meas dc i13 find iout at=1.3
let compliance_pct = 100*(i06 - i13)/i10
let ifull_ua = i10/1u
print compliance_pct ifull_ua

* step through every code
save vmeas#branch itrim
tran 10n 296u 0 20n

linearize vmeas#branch
let icode = vector(64)
let k = 0
while k < 64
  let index = floor((40u + k*4u + 4u - 0.1u)/10n + 0.5)
  let icode[k] = vmeas#branch[index]
  let k = k + 1
end
let steps = icode[1,31] - icode[0,30]
let steps_done = icode[33,63] - icode[32,62]
let max_step_ua = max(vecmax(steps), vecmax(steps_done))/1u
let min_step_ua = min(vecmin(steps), vecmin(steps_done))/1u
let i_unit_ua = (icode[31] - icode[0])/31/1u
let i_off_ua = icode[0]/1u
let i_round_ua = (icode[32] - icode[0])/1u
let i_code0_ua = icode[0]/1u
let i_code1_ua = icode[1]/1u
let i_code15_ua = icode[15]/1u
let i_code16_ua = icode[16]/1u
let i_code31_ua = icode[31]/1u
let i_code0_done_ua = icode[32]/1u
let i_code1_done_ua = icode[33]/1u
let i_code15_done_ua = icode[47]/1u
let i_code16_done_ua = icode[48]/1u
let i_code31_done_ua = icode[63]/1u
let ioff18 = vmeas#branch[2900]
let code_vdd18_off = (ioff18 - icode[0])/(i_unit_ua*1u)
print i_code0_ua i_code1_ua i_code15_ua i_code16_ua i_code31_ua
print i_code0_done_ua i_code1_done_ua i_code15_done_ua i_code16_done_ua i_code31_done_ua
print i_unit_ua i_off_ua i_round_ua max_step_ua min_step_ua code_vdd18_off
.endc
.end
