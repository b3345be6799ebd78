Divider and filter, settled levels and small-signal admittances

.param vfb_load=0

* Output driven through 1 kOhm into the divider, the electrode load and the filter's output side
* The filter's vpump pin has no other connection, so it sits at VOUT through R_f.
vvout vout_source 0 8.0 ac 1
rvout vout_source vout 1k
xdivider vout vfb 0 divider
rload vout 0 800k
xfilter_load vpump_open vout 0 filter
cw_vout vout 0 60f
cw_vfb vfb 0 30f
cload_vfb vfb 0 {vfb_load}

* Filter with VOUT held, driven at vpump
vreservoir reservoir_source 0 8.72 ac 1
xfilter_in reservoir_source vout_held 0 filter
vheld vout_held 0 8.0

* Filter with vpump held, driven at VOUT
vpump_held pump_held 0 8.72
xfilter_out pump_held output_source 0 filter
voutput output_source 0 8.0 ac 1

.control
set num_threads=1
op
let vout_v = v(vout)
let ratio = v(vfb)/v(vout)
let load_ua = -i(vvout)/1u
let filter_r_kohm = 0.72/(-i(vreservoir))/1k
print vout_v ratio load_ua filter_r_kohm

* Divider transfer at two points a decade from 1 kHz to 10 MHz, filter capacitors at 1 MHz
ac dec 2 1k 10meg
let h_divider = v(vfb)/v(vout)
let divider_re_1k = real(h_divider[0])
let divider_im_1k = imag(h_divider[0])
let divider_re_3k = real(h_divider[1])
let divider_im_3k = imag(h_divider[1])
let divider_re_10k = real(h_divider[2])
let divider_im_10k = imag(h_divider[2])
let divider_re_30k = real(h_divider[3])
let divider_im_30k = imag(h_divider[3])
let divider_re_100k = real(h_divider[4])
let divider_im_100k = imag(h_divider[4])
let divider_re_300k = real(h_divider[5])
let divider_im_300k = imag(h_divider[5])
let divider_re_1meg = real(h_divider[6])
let divider_im_1meg = imag(h_divider[6])
let divider_re_3meg = real(h_divider[7])
let divider_im_3meg = imag(h_divider[7])
let divider_re_10meg = real(h_divider[8])
let divider_im_10meg = imag(h_divider[8])
let reservoir_pf = imag(-i(vreservoir)[6])/(2*pi*1e6)/1p
let output_pf = imag(-i(voutput)[6])/(2*pi*1e6)/1p
print divider_re_1k divider_im_1k divider_re_3k divider_im_3k divider_re_10k divider_im_10k
print divider_re_30k divider_im_30k divider_re_100k divider_im_100k divider_re_300k divider_im_300k
print divider_re_1meg divider_im_1meg divider_re_3meg divider_im_3meg divider_re_10meg divider_im_10meg
print reservoir_pf output_pf
.endc
.end
