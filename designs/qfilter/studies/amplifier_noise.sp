qfilter open-loop amplifier output noise
* ==============================================================================
* amplifier_noise.sp  Differential output noise around f0, open loop
* ==============================================================================

.include header.spice
.include cells.spice
.include setting.spice
.include fixture.spice
.include nodeset.spice

vsp  source_p  0  dc 0
vsn  source_n  0  dc 0

.csparam band_low = {band_low}
.csparam band_high = {band_high}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outn,outp) i.xdut.iinp lin 41 $&band_low $&band_high 1
setplot noise1
wrdata noise.txt onoise_spectrum
.endc

.end
