qfilter two tones in the 3 dB band
* ==============================================================================
* twotone.sp        Two equal tones, one coherent record after settling
* ==============================================================================
* The record is linearized onto its sample step from internal steps four
* times finer, so the interpolation error stays far below -40 dBc.

.include header.spice
.include cells.spice
.include setting.spice
.include fixture.spice
.include nodeset.spice

.param sample_step = {record/record_points}
.param max_step = {sample_step/4}
bsp  source_p  0  v = {tone_mv*0.5m}*(sin(6.283185307*{f1}*time) + sin(6.283185307*{f2}*time))
bsn  source_n  0  v = {-tone_mv*0.5m}*(sin(6.283185307*{f1}*time) + sin(6.283185307*{f2}*time))

.tran {sample_step} {settle + record} {settle} {max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(outp) v(outn)
let out = v(outp) - v(outn)
wrdata tones.txt out
.endc

.end
