* ==============================================================================
* fixture.spice     Supplies, bias currents and loads of the filter benches
* ==============================================================================

* The kit's self-heating HBTs at -40 C can leave the operating point search
* with no solution; 1 Tohm from every node to ground lets source stepping
* finish and draws no more than a picoampere per volt.
.options rshunt=1e12

* supplies, IREF and ICTRL fed from VCC so that they count in its current
vcc    vcc   0      dc {vdd}
vccb   vccb  0      dc {vdd + vccb_offset}
iref   vcc   iref   dc 100u
ictrl  vcc   ictrl  dc {ictrl_ua*1u}

* test buffer loads
rbufp  vccb  bufp   50
rbufn  vccb  bufn   50

* 100 ohm differential source, its resistors noisy
rsp    source_p  inp  50
rsn    source_n  inn  50

xdut   vcc vccb 0 inp inn outp outn bufp bufn iref ictrl qfilter
