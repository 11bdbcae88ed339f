qfilter open-loop amplifier AC
* ==============================================================================
* amplifier_ac.sp   Open-loop node voltages for current drives at P or OUT
* ==============================================================================

.include header.spice
.include cells.spice
.include setting.spice
.include fixture.spice
.include nodeset.spice

vsp  source_p  0  dc 0
vsn  source_n  0  dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 100 10meg 30g
let vpp = v(xdut.pp)
let vpn = v(xdut.pn)
let voutp = v(outp)
let voutn = v(outn)
wrdata open_loop.txt vpp vpn voutp voutn
.endc

.end
