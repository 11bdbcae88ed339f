qfilter two tones with every node kept
* ==============================================================================
* signal.sp         Two tones at the landing level, for VCE under signal
* ==============================================================================
* The step is held to half a sample of the two-tone record, about a
* thirty-fifth of a period, so a sampled peak reads at most 0.4 % of the
* swing low.

.include header.spice
.include cells.spice
.include setting.spice
.include fixture.spice
.include nodeset.spice

.param sample_step = {record/record_points}
.param max_step = {sample_step/2}
bsp  source_p  0  v = {tone_mv*0.5m}*(sin(6.283185307*{f1}*time) + sin(6.283185307*{f2}*time))
bsn  source_n  0  v = {-tone_mv*0.5m}*(sin(6.283185307*{f1}*time) + sin(6.283185307*{f2}*time))

.tran {sample_step} {settle + record} {settle} {max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata signal.txt all
.endc

.end
