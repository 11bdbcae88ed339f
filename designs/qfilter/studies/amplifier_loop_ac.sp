qfilter loop current AC at the tones
* ==============================================================================
* amplifier_loop_ac.sp  Spiral current read two ways at the tones
* ==============================================================================
* The branch current of the first half inductor is checked against the
* voltage across it over j w L1, the reading of the loop_ac bench.

.include header.spice
.include cells.spice
.include setting.spice
.include fixture.spice
.include nodeset.spice

vsp  source_p  0  dc 0 ac {tone_mv*0.5m}
vsn  source_n  0  dc 0 ac {-tone_mv*0.5m}

.csparam f1 = {f1}
.csparam f2 = {f2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 3 $&f1 $&f2
let inductance = @l.xdut.xlp.l1[inductance]
let out = v(outp) - v(outn)
let iloop = l.xdut.xlp.l1#branch
let iloop_v = (v(xdut.xlp.n1) - v(xdut.xlp.nm))/(2*pi*j(frequency)*inductance)
let ip = v.xdut.vlp#branch
wrdata loop_ac.txt out iloop iloop_v ip
.endc

.end
