buffer cascode VCE with split supplies
* ======================================================================
* buffer_vce.sp
* Test buffer lower VCE against VCC and VCCB
* ======================================================================
* Study deck, not a block of the product: ideal sources and resistors stand in for the core and bias.

.lib cornerHBT.lib hbt_typ
.temp -40

* supplies
vcc   vcc   0  dc 3.3
vccb  vccb  0  dc 3.3

* core output OUTP
vdrop      vcc  collector  dc 0.6
xfollower  vcc  collector  outp  0  npn13G2 Nx=1
ifollower  outp 0          dc 0.8m

* buffer half circuit
xlower   cascode_emitter  outp          tail             0  npn13G2 Nx=2
xupper   bufp             cascode_base  cascode_emitter  0  npn13G2 Nx=2
itail    tail             0             dc 2m
rload    vccb             bufp          50

* cascode base, 3.02 V at VCCB = 3.3 V
rtop     vccb          cascode_base  280
rbottom  cascode_base  0             3020

* VBE reference, one emitter at 1 mA
xreference  reference  reference  0  0  npn13G2 Nx=1
ireference  0          reference  dc 1m

.control
set num_threads=1

* supply cases
set vcc_values  = ( 3.3 3.0 3.0 3.6 )
set vccb_values = ( 3.3 3.0 3.3 3.3 )
set labels      = ( vcc3v3_vccb3v3 vcc3v0_vccb3v0 vcc3v0_vccb3v3 vcc3v6_vccb3v3 )

set index = 1
while $index <= 4
  alter vcc  dc = $vcc_values[$index]
  alter vccb dc = $vccb_values[$index]
  op

  if $index = 1
    let vbe_1ma = v(reference)
    echo "vbe_1ma = $&vbe_1ma"
  end

  let v_outp = v(outp)
  let v_tail = v(tail)
  let v_cascode_emitter = v(cascode_emitter)
  let vce_lower = v(cascode_emitter) - v(tail)
  echo "v_outp_$labels[$index] = $&v_outp"
  echo "v_tail_$labels[$index] = $&v_tail"
  echo "v_cascode_emitter_$labels[$index] = $&v_cascode_emitter"
  echo "vce_lower_$labels[$index] = $&vce_lower"

  let next = $index + 1
  set index = "$&next"
end
.endc

.end
