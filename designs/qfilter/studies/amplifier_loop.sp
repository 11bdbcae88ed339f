qfilter two tones with the loop current kept
* ==============================================================================
* amplifier_loop.sp  Closed-loop tones, spiral and P currents kept
* ==============================================================================
* The twotone bench's deck, which also keeps the current of the p spiral's
* first half inductor and of the 0 V source between the spiral and PP.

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
linearize v(outp) v(outn) l.xdut.xlp.l1#branch v.xdut.vlp#branch
let out = v(outp) - v(outn)
let iloop = l.xdut.xlp.l1#branch
let ip = v.xdut.vlp#branch
wrdata loop.txt out iloop ip
.endc

.end
