Filter pole and plate voltages
.include ../blocks/filter.spice
.include ../blocks/divider.spice

* Hold vpump at 8.72 V for DC and drive it with a current for AC
* The pump is a high-impedance source at the loop's frequencies, so the pole the loop sees
* is that of the transimpedance from pump current to vout.
vhold hold 0 8.72
lhold hold vpump 1e6
iinject 0 vpump dc 0 ac 1

xfilter vpump vout 0 filter
xdivider vout vfb 0 divider

* Electrode load
iload vout 0 10u
rload vout 0 100meg

.control
set num_threads=1
save v(vpump) v(vout) v(vfb) v(xfilter.reservoir_mid) v(xfilter.output_mid)

* Plate voltages
op
let co_upper_v = v(vpump) - v(xfilter.reservoir_mid)
let co_lower_v = v(xfilter.reservoir_mid)
let cf_upper_v = v(vout) - v(xfilter.output_mid)
let cf_lower_v = v(xfilter.output_mid)
let vpump_v = v(vpump)
let vout_v = v(vout)
let plate_max_v = co_upper_v
if co_lower_v > plate_max_v
  let plate_max_v = co_lower_v
end
if cf_upper_v > plate_max_v
  let plate_max_v = cf_upper_v
end
if cf_lower_v > plate_max_v
  let plate_max_v = cf_lower_v
end
print vpump_v vout_v co_upper_v co_lower_v cf_upper_v cf_lower_v plate_max_v

* Find the pole where the transimpedance lags 135 deg
ac dec 50 100 100meg
let phase_deg = cph(v(vout))*180/pi
let pole_hz = -1
meas ac pole_hz when phase_deg=-135
let pole_khz = pole_hz/1e3
if pole_khz > 0
  print pole_khz
else
  echo "pole not found"
end

* Attenuation from vpump to vout at the tt clock
let transfer_db = db(v(vout)/v(vpump))
meas ac atten_10m5_db find transfer_db at=10.5e6
.endc
.end
