qfilter supply ramp to the first operating point
* ==============================================================================
* start.sp          Supply ramp to the first operating point
* ==============================================================================
* An operating point started from nothing can hand the self-heating HBTs a
* NaN temperature in some mismatch samples, and no stepping recovers. VCC is
* therefore raised from 0 V in a DC sweep, each step starting from the one
* before, and the last step becomes the nodeset of the first setting.

.include header.spice
.include cells.spice
.include setting.spice
.include fixture.spice

vsp  source_p  0  dc 0
vsn  source_n  0  dc 0

.dc vcc 0 {vdd} {vdd/64}

.control
set num_threads=1
run
wrnodev solution.ic
.endc

.end
