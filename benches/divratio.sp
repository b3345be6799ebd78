Divider ratio at 8 V
.include ../blocks/divider.spice

* Drive the output node from the filter side
vout vsrc 0 8.0
rsrc vsrc vout 1k
xdut vout vfb 0 divider

.control
set num_threads=1
save vout vfb vsrc xdut.cmid xdut.u17
op
let ratio = v(vfb)/v(vout)
let iout_ua = (v(vsrc)-v(vout))/1k*1e6
let rtotal_mohm = v(vout)/iout_ua
print ratio iout_ua rtotal_mohm

* Middle plate of the feed-forward pair against its capacitive split
let cmid_v = v(xdut.cmid)
let cmid_split_mv = 1000*(v(xdut.cmid) - (v(vout) + v(vfb))/2)
print cmid_v cmid_split_mv

* Check the ratio and node voltages at the other ends of the output range
alter vout dc = 7.6
op
let ratio_7v6 = v(vfb)/v(vout)
print ratio_7v6
alter vout dc = 8.4
op
let ratio_8v4 = v(vfb)/v(vout)
print ratio_8v4
.endc
.end
