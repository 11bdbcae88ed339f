parallel RLC output noise over the band
* ==============================================================================
* rlc_noise.sp      Thermal noise of a tank resonant at 2.4218 GHz
* ==============================================================================
* rin carries no noise of its own and only gives the noise analysis a source.

vin  in   0  dc 0 ac 1
rin  in   out  1e12 noisy=0
r1   out  0  1k
l1   out  0  4n
c1   out  0  1.0797p

.options temp=27

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vin lin 241 2.36g 2.48g 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print onoise_total
.endc

.end
