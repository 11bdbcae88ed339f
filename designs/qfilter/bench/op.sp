qfilter operating point and a tone at f0
* ==============================================================================
* op.sp             Operating point, then a tone at f0 for the largest VCE
* ==============================================================================

.include header.spice
.include cells.spice
.include setting.spice
.include fixture.spice

.param time_step = {1/(f0*64)}
bsp  source_p  0  v = {tone_mv*0.5m}*sin(6.283185307*{f0}*time)
bsn  source_n  0  v = {-tone_mv*0.5m}*sin(6.283185307*{f0}*time)

.tran {time_step} {tone_cycles/f0} 0 {time_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let idd_ma = -i(vcc)*1e3
print idd_ma
wrdata op.txt all
run
wrdata tone.txt all
.endc

.end
