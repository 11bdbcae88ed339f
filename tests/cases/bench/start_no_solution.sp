supply ramp that writes no solution
.include header.spice
.include cells.spice
.include setting.spice
.include fixture.spice
vsp  source_p  0  dc 0
vsn  source_n  0  dc 0
.control
set num_threads=1
op
.endc
.end
