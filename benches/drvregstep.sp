Driver rail regulator load steps
.include ../blocks/drvreg.spice

* The regulator closed, at the corner's supply or at 3.3 V where that supply is lower (at 3.0 V the
* pass device is in dropout and there is no loop to judge), with the pump's load stood in by a current source
* with 10 ns edges: 5 to 25 uA and back, as the clock starts, then none to 150 uA and back, the
* running pump switched on and off. 5 pF of bottom plates seen through the on drivers and 100 fF of
* wire sit on vdrv. Each step prints the first excursion of vdrv from its level before the step,
* and the rebound: the largest swing past the level at the end of the step's window, on the other
* side, after the excursion, as a share of the excursion. A well damped loop rebounds little.

vvdda vdda_source 0 {max(vdd, 3.3)}
rvdda vdda_source vdda 1
vref vref_source 0 1.2
rref vref_source vref 10k
iib ib 0 1u
rib ib 0 50meg
xreg vdda vref ib vdrv 0 drvreg
cplates vdrv 0 5p
cwire vdrv 0 100f
iload vdrv 0 pwl(0 0 2u 0 2.01u 5u 12u 5u 12.01u 25u 22u 25u 22.01u 5u 32u 5u 32.01u 0 40u 0 40.01u 150u 50u 150u 50.01u 0 60u 0)

.control
set num_threads=1
save v(vdrv)
tran 5n 60u

* Step 1: 5 to 25 uA at 12 us, window to 22 us; step 2: back to 5 uA, to 32 us
meas tran pre_1 avg v(vdrv) from=11u to=12u
meas tran low_1 min v(vdrv) from=12u to=22u
meas tran at_1 min_at v(vdrv) from=12u to=22u
meas tran end_1 avg v(vdrv) from=21u to=22u
meas tran back_1 max v(vdrv) from=$&at_1 to=22u
let dip_5to25_mv = (pre_1 - low_1)*1e3
let rebound_5to25_pct = 100*(back_1 - end_1)/(pre_1 - low_1)

meas tran pre_2 avg v(vdrv) from=21u to=22u
meas tran high_2 max v(vdrv) from=22u to=32u
meas tran at_2 max_at v(vdrv) from=22u to=32u
meas tran end_2 avg v(vdrv) from=31u to=32u
meas tran back_2 min v(vdrv) from=$&at_2 to=32u
let rise_25to5_mv = (high_2 - pre_2)*1e3
let rebound_25to5_pct = 100*(end_2 - back_2)/(high_2 - pre_2)

* Step 3: none to 150 uA at 40 us, window to 50 us; step 4: back to none, to 60 us
meas tran pre_3 avg v(vdrv) from=39u to=40u
meas tran low_3 min v(vdrv) from=40u to=50u
meas tran at_3 min_at v(vdrv) from=40u to=50u
meas tran end_3 avg v(vdrv) from=49u to=50u
meas tran back_3 max v(vdrv) from=$&at_3 to=50u
let dip_0to150_mv = (pre_3 - low_3)*1e3
let rebound_0to150_pct = 100*(back_3 - end_3)/(pre_3 - low_3)

meas tran pre_4 avg v(vdrv) from=49u to=50u
meas tran high_4 max v(vdrv) from=50u to=60u
meas tran at_4 max_at v(vdrv) from=50u to=60u
meas tran end_4 avg v(vdrv) from=59u to=60u
meas tran back_4 min v(vdrv) from=$&at_4 to=60u
let rise_150to0_mv = (high_4 - pre_4)*1e3
let rebound_150to0_pct = 100*(end_4 - back_4)/(high_4 - pre_4)

print dip_5to25_mv rebound_5to25_pct rise_25to5_mv rebound_25to5_pct
print dip_0to150_mv rebound_0to150_pct rise_150to0_mv rebound_150to0_pct
.endc
.end
