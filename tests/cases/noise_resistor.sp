Noise of a 10 kOhm resistor into 1 nF
v1 a 0 0 ac 1
r1 a b 10k
c1 b 0 1n

.control
set num_threads=1
set sqrnoise
noise v(b) v1 dec 5 10 100k 1

* Write the squared density as ASCII
setplot noise1
set filetype=ascii
write noise_resistor.raw onoise_spectrum
.endc
.end
