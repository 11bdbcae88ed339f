qfilter output noise over the 3 dB band
* ==============================================================================
* noise.sp          Tone gains and differential output noise at one setting
* ==============================================================================
* ngspice takes only .csparam values in an analysis line of the control script.
* Its own integrated noise (plot noise2) reads low across a resonance, so the
* densities are written and integrated by the bench.

.include header.spice
.include cells.spice
.include setting.spice
.include fixture.spice
.include nodeset.spice

vsp  source_p  0  dc 0 ac 0.5
vsn  source_n  0  dc 0 ac -0.5

.csparam f1 = {f1}
.csparam f2 = {f2}
.csparam band_low = {band_low}
.csparam band_high = {band_high}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* small-signal gain at the tones and between them
ac lin 3 $&f1 $&f2
let out = v(outp) - v(outn)
wrdata gain.txt out

* differential output noise and each device's density
noise v(outp,outn) vsp lin 241 $&band_low $&band_high 1
setplot noise1
wrdata noise.txt onoise_spectrum
set filetype=ascii
write noise.raw
.endc

.end
