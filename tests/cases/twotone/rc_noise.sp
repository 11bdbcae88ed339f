parallel RC output noise over the band
* ==============================================================================
* rc_noise.sp       Thermal noise of 1 kohm across 10 fF
* ==============================================================================
* rin carries no noise of its own and only gives the noise analysis a source.

vin  in   0  dc 0 ac 1
rin  in   out  1e12 noisy=0
r1   out  0  1k
c1   out  0  10f

.options temp=27

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vin lin 241 2.36g 2.48g 1
setplot noise1
wrdata noise.txt onoise_spectrum
set filetype=ascii
write noise.raw
setplot noise2
print onoise_total
.endc

.end
