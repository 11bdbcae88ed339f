qfilter free ring after a burst at f0
* ==============================================================================
* ring.sp           Burst at f0, then the free ring of the loop current
* ==============================================================================
* The burst ends on a zero crossing, so the source steps to zero cleanly.

.include header.spice
.include cells.spice
.include setting.spice
.include fixture.spice
.include nodeset.spice

.param burst_end = {burst_cycles/f0}
.param time_step = {1/(f0*64)}
bsp  source_p  0  v = {burst_mv*0.5m}*sin(6.283185307*{f0}*time)*(time < {burst_end})
bsn  source_n  0  v = {-burst_mv*0.5m}*sin(6.283185307*{f0}*time)*(time < {burst_end})

.tran {time_step} {burst_end + 60/f0} 0 {time_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let loop = v(xdut.xlp.n1) - v(xdut.xlp.nm)
wrdata ring.txt loop
.endc

.end
