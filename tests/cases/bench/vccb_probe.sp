level of VCCB in the bench fixture
.include header.spice
.include cells.spice
.include setting.spice
.include fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata probe.txt v(vccb) v(vcc)
.endc

.end
