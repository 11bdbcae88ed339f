qfilter operating point
* ==============================================================================
* op.sp             Operating point at one control setting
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
let idd_ma = -i(vcc)*1e3
print idd_ma
wrdata op.txt all
.endc

.end
