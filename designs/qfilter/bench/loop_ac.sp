qfilter loop current AC at one control setting
* ==============================================================================
* loop_ac.sp        Loop current response at one ICTRL setting
* ==============================================================================
* The loop current is read across the first half inductor of the p spiral's
* model, divided by j f, which is the current times a constant 2 pi L/2.

.include header.spice
.include cells.spice
.include setting.spice
.include fixture.spice
.include nodeset.spice

vsp  source_p  0  dc 0 ac 0.5
vsn  source_n  0  dc 0 ac -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point for the runs at later settings
op
wrnodev solution.ic

* coarse sweep wide enough for the 3 dB band of a Q near 1
ac lin 1361 1.2g 4.6g
let loop = (v(xdut.xlp.n1) - v(xdut.xlp.nm))/j(frequency)
let magnitude = abs(loop)
wrdata coarse.txt loop
meas ac fpeak max_at magnitude

* fine sweeps of +-1 % and +-0.1 % around the peak, for a Q beyond the coarse step
let fine_start = fpeak*0.99
let fine_stop = fpeak*1.01
ac lin 401 $&fine_start $&fine_stop
let loop = (v(xdut.xlp.n1) - v(xdut.xlp.nm))/j(frequency)
let magnitude = abs(loop)
wrdata fine.txt loop
meas ac fpeak_fine max_at magnitude

let finest_start = fpeak_fine*0.999
let finest_stop = fpeak_fine*1.001
ac lin 401 $&finest_start $&finest_stop
let loop = (v(xdut.xlp.n1) - v(xdut.xlp.nm))/j(frequency)
wrdata finest.txt loop
.endc

.end
