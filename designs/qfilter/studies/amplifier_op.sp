qfilter gain cell currents at one setting
* ==============================================================================
* amplifier_op.sp   Device currents of the gain cell at one setting
* ==============================================================================
* The HBT currents are the kit's VBIC vectors, where ie flows into the
* emitter. r3_cmc gives r_dc per unit of m, so a sink's current is its
* degeneration drop times m over r_dc.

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

* emitter currents
let id_p = -@q.xdut.xdp.qnpn13g2[ie]
let id_n = -@q.xdut.xdn.qnpn13g2[ie]
let if_p = -@q.xdut.xqfa.qnpn13g2[ie]
let if_n = -@q.xdut.xqfb.qnpn13g2[ie]
let ie1 = -@q.xdut.xq1.qnpn13g2[ie] - @q.xdut.xq2.qnpn13g2[ie]
let ie2 = -@q.xdut.xq3.qnpn13g2[ie] - @q.xdut.xq4.qnpn13g2[ie]

* sink currents from the degeneration drops
let sink_d = v(xdut.sdp)*@n.xdut.xrdp.nr1[m]/@n.xdut.xrdp.nr1[r_dc]
let sink_f = v(xdut.sfa)*@n.xdut.xrfa.nr1[m]/@n.xdut.xrfa.nr1[r_dc]
let sink_e1 = v(xdut.se1)*@n.xdut.xre1.nr1[m]/@n.xdut.xre1.nr1[r_dc]
let sink_e2 = v(xdut.se2)*@n.xdut.xre2.nr1[m]/@n.xdut.xre2.nr1[r_dc]

wrdata currents.txt id_p id_n if_p if_n ie1 ie2 sink_d sink_f sink_e1 sink_e2
.endc

.end
