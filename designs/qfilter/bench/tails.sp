qfilter tail currents at one setting
* ==============================================================================
* tails.sp          Drops on the quad tails' degeneration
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
op
wrdata tails.txt v(xdut.se1) v(xdut.se2)
.endc

.end
