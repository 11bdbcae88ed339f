qfilter open-loop amplifier two current tones
* ==============================================================================
* amplifier_tones.sp  Two current tones at P, one coherent record
* ==============================================================================
* The tone sources sit in the cells. Record, sample step and internal step
* are those of the twotone bench.

.include header.spice
.include cells.spice
.include setting.spice
.include fixture.spice
.include nodeset.spice

vsp  source_p  0  dc 0
vsn  source_n  0  dc 0

.param sample_step = {record/record_points}
.param max_step = {sample_step/4}
.tran {sample_step} {settle + record} {settle} {max_step}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize v(outp) v(outn) v(xdut.pp) v(xdut.pn)
let out = v(outn) - v(outp)
let diode = v(xdut.pp) - v(xdut.pn)
wrdata tones.txt out diode
.endc

.end
