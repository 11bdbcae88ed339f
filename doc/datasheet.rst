..
   ======================================================================
   datasheet.rst
   qfilter datasheet, schematic level
   ======================================================================

=====================================================
qfilter, Q-enhanced 2.45 GHz bandpass filter (draft)
=====================================================

qfilter is a fully differential active-RLC bandpass filter for the 2.4 GHz
receiver, after Duncan, Martin and Sedra ("A Q-Enhanced Active-RLC Bandpass
Filter", IEEE Transactions on Circuits and Systems II, May 1997). Each half is
a series loop of a TopMetal2 spiral, the capacitive divider C1 and C2 and the
input diode of a Gilbert transresistance cell. The crossed follower outputs
drive C1 of the opposite half, so the loop sees a negative resistance alpha Rm
that cancels most of its loss. The control current ICTRL sets Q from about 3
to beyond 40. This draft covers the schematic, designs/qfilter/qfilter.sch,
and its op, ac, qrange and ring benches. The layout, the extracted netlist and
the dynamic range bench come later, so no figure here is signed off.


1. Circuit
==========

The input pin drives node X through C2, and the follower output of the other
half drives it through C1. The spiral runs from X to node P, the emitter of
the input diode D, which hangs from VCC and is biased by an hv-NMOS sink of
I_D. The diode voltages drive the bases of the quad Q1 to Q4. The pair Q1/Q2
has the tail I_E1 and the pair Q3/Q4 the tail I_E2, and their collectors are
crossed onto the load resistors R_L, which hang from VTOP. Emitter followers
on VTOPF buffer the collectors to OUTP and OUTN.

The transresistance is Rm = R_L (I_E1 - I_E2)/(2 I_D). The sum I_Q = I_E1 +
I_E2 stays fixed while ICTRL moves current from I_E2 to I_E1, so every VCE
and the follower bias stay put while Q is tuned. The two tails are mirrored
from the reference diodes XMR1 and XMR2, which share the 100 uA tail of the
hv-PMOS pair XMP1 and XMP2. The gate of XMP1 sits on VB, about 0.8 V set by
XMB, and ICTRL lifts the gate of XMP2 above VB through the rppd XRCTL. At
ICTRL = 0 the pair splits its tail equally and Rm = 0. As ICTRL grows the tail
moves to XMR1, so I_E1 tends to I_Q and can never pass it. The range ends at
full steering whatever ICTRL does, Rm never changes sign, and since every
current of the cell scales with IREF, Rm cannot overshoot while the bias
lines settle at power-up.

Every sink is a unit of the IREF mirror with an rppd degeneration resistor.
The test buffer is a cascoded differential pair on its own supply VCCB. Its
cascode bases sit on VCASC, the middle of the VTOPF drop, so their level
follows VCC and not VCCB (design review SR-1).

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 12 50

   * - Port
     - Kind
     - Use
   * - VCC
     - supply
     - 3.3 V core supply, 3.0 to 3.6 V
   * - VCCB
     - supply
     - test buffer supply, within 0.3 V of VCC
   * - GND
     - ground
     - ground and substrate
   * - INP, INN
     - input
     - RF input, 100 ohm differential source
   * - OUTP, OUTN
     - output
     - core outputs, follower emitters
   * - BUFP, BUFN
     - output
     - test buffer open collectors, 50 ohm to VCCB on the bench
   * - IREF
     - input
     - 100 uA bias reference, sunk
   * - ICTRL
     - input
     - Q control current, sunk, 0 to 80 uA, full steering by 80 uA at every
       corner. The pin sits at 0.8 to 1.7 V


2. Sizes
========

Each device of the schematic is sized for the reason given in the table
below. Capacitances are the kit's typical cap_cmim values (1.5 fF/um2 and
0.04 fF/um of edge), and resistances the typical rppd values with heads.

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - Device
     - Size
     - Reason
   * - spiral, XLP and XLN
     - cell spiral, 5.5 turns, 8 um wide, 2.1 um apart, 330 um across,
       20 um feeds
     - 16.15 nH with the feeds. DR grows with L cubed, and the model's self
       resonance of 7.04 GHz keeps one pi section valid (doc/spiral_model.rst)
   * - C1, XC1P and XC1N
     - cap_cmim 8 x 8 um, 97.3 fF
     - alpha of 0.41 of the tank, which with V_RL of 0.55 V meets the
       sizing rule of section 3
   * - C2, XC2P and XC2N
     - cap_cmim 8.5 x 8.5 um, 109.7 fF
     - with C1 and Cx sets f0 to 2.43 GHz at the Q=20 setting at tt
   * - input diodes D, XDP and XDN
     - npn13G2, 2 emitters, I_D = 1.8 mA
     - DR scales with I_D cubed, and r_d = VT/I_D = 14 ohm at 27 C
   * - quad, XQ1 to XQ4
     - npn13G2, 2 emitters each, I_Q = 2.0 mA
     - two emitters lower the base and emitter resistance that adds to the
       loop noise
   * - loads R_L, XRLA and XRLB
     - rppd 2 x 3.9 um, 546 ohm
     - V_RL = 0.55 V at 1 mA, so Rm_max = R_L I_Q/(2 I_D) = 303 ohm. The quad
       base-collector junction keeps 0.12 V of reverse bias at slow
   * - VTOP drop, XRTOP
     - rppd 10 x 2 um, 60 ohm
     - V_TOP = 0.12 V, carries only the common-mode I_Q
   * - followers, XQFA and XQFB
     - npn13G2, 1 emitter, I_F = 0.8 mA
     - IM3 budget of section 4. More I_F would cross the idd row
   * - VTOPF drop, XRTOPF and XRTOPF2
     - rppd 4 x 2 um twice, 150 ohm each
     - V_TOPF = 0.47 V keeps the follower VCE near 1.0 V. The middle node
       VCASC biases the buffer cascodes
   * - mirror unit
     - sg13_hv_nmos 10/2 um, 2 fingers, 50 uA, rppd 1 x 10 um below it
     - L of 2 um for matching, 0.14 V of degeneration. Every sink is a whole
       number of units: 2 for IREF, 36 for I_D, 16 for I_F, 20 for each tail
       share, 40 for the buffer tail
   * - tail references, XMR1 and XMR2, tails XME1 and XME2
     - 1 unit each, 20 units each
     - 50 uA each at ICTRL = 0, so I_E1 = I_E2 = 1 mA
   * - PMOS mirror, XMPD, XMPT and XMPB, fed by XMPS of 1 unit
     - sg13_hv_pmos 10/2 um, 2 fingers, 2, 4 and 2
     - a 100 uA tail for the steering pair and 50 uA into VB. PT stays at
       2.25 to 2.37 V, which leaves the tail 0.6 V at 3.0 V
   * - steering pair, XMP1 and XMP2
     - sg13_hv_pmos 10/2 um, 2 fingers, 8 each
     - wide for a small overdrive, so full steering needs about 0.45 V
       between the gates
   * - VB level, XMB with XRB, and XRCTL
     - 8 units, rppd 1 x 27 um (7 kohm)
     - VB near 0.8 V keeps the pair and its tail in saturation at 3.0 V.
       XRCTL turns ICTRL into the gate difference
   * - test buffer, XQBI1/2 and XQBC1/2
     - npn13G2, 2 emitters each, tail 2 mA
     - drives 50 ohm loads. Cascode bases on VCASC keep both VCE of the
       stack under 1.36 V at tt, slow and fast with VCCB 0.3 V below or
       above VCC, and under 1.42 V at the slow-cold crossing


3. Sizing rule and feedback fraction
====================================

The loop has Q = w0 L/(Rtot - alpha Rm), and Rm = s Rm_max, where the steering
s = (I_E1 - I_E2)/I_Q is read from the drops on the tails' degeneration. The
rule alpha Rm_max >= 1.2 (Rtot - w0 L/40) of the architecture plan
(section 2.2) is therefore met when Q = 40 is reached by s = 1/1.2 = 0.833.
The qrange bench prints that steering as steer_q40, and ``make sizing-rule``
fails above 0.833.

The feedback fraction counts Cx, every other capacitance at node X. The tank
capacitance follows from f0 at ICTRL = 0, where Rm = 0 and the amplifier's
lag does not pull f0, and the spiral's 16.15 nH. Cx is what C1 and C2 leave
of it. The figures at tt are given in the table below, from the run of
section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - tank capacitance C
     - 239 fF
     - 1/(w0^2 L), f0 = 2.56 GHz at ICTRL = 0
   * - Cx
     - 32 fF
     - C - C1 - C2, spiral and device capacitance
   * - alpha = C1/(C1 + C2 + Cx)
     - 0.41
     - 
   * - Rtot
     - 93 ohm
     - w0 L/Q0 at ICTRL = 0, Q0 = 2.80
   * - steer_q40 at tt
     - 0.62
     - qrange bench
   * - steer_q40 at slow, 85 C, R_L low
     - 0.785
     - make sizing-rule (ss, res bcs, cap wcs, hbt wcs, 3.0 V, 85 C)

Rtot is larger than the 59 ohm of the first budget, mostly because the
spiral's substrate branch gives Q = 6.0 at node X (design review SP-1), so the
larger alpha and V_RL of the table in section 2 pay for it. The spiral's metal
resistance rises by 4.0e-3 per K, the bulk aluminium value, because the kit
gives none. The rule holds at its crossing with 6 % to spare.


4. Follower IM3 budget
======================

The follower term of the architecture plan (section 3.3) relative to the diode
term is alpha^4 (I_D/I_F)^3 (1 + (Rm/w0 L)^2)^1.5. At the Q=20 setting at tt,
Rm = (Rtot - w0 L/20)/alpha = 198 ohm and w0 L = 246 ohm, so the term is 0.66
with I_F = 0.8 mA. The per-tone level at IM3 = -40 dBc is then 2.2 dB below
the diode's alone. I_F = 1.0 mA would bring the term to 0.34 (1.3 dB) at 0.4 mA
more, which puts idd at 8.08 mA at fast, over the 8 mA row. I_F therefore
stays at 0.8 mA, and the twotone bench decides dr_q20.


5. Figures at schematic level
=============================

The benches run on the xschem netlist at the three corners of the
specification, with 10 mismatch samples at tt for f0_q20 and q_max. The
figures below come from ``signoff run signoff/qfilter.toml --only spec`` on the
schematic of this draft, and f0 at slow and fast from the op bench, which
finds the same Q=20 setting (design review SC-1).

.. list-table::
   :header-rows: 1
   :widths: 20 16 14 14 14 22

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - tt, 10 samples
   * - ac.f0_ghz
     - 2.2 to 2.7
     - 2.422
     - 2.275
     - 2.577
     - 2.419 to 2.430
   * - qrange.q_min
     - at most 10
     - 2.80
     - 2.38
     - 3.40
     - 
   * - qrange.q_max
     - at least 40
     - 134
     - 118
     - 194
     - 122 to 10729
   * - ring.ratio_q40
     - at most 0.5
     - 0.045
     - 0.045
     - 0.044
     - 
   * - op.idd_ma
     - at most 8
     - 7.63
     - 7.58
     - 7.68
     - 
   * - op.vce_max (V)
     - at most 1.5
     - 1.29
     - 1.30
     - 1.30
     - 
   * - op.vce_max, VCCB 0.3 V above VCC (V)
     - at most 1.5
     - 1.33
     - 1.31
     - 1.35
     - 
   * - op.vce_tran_max (V)
     - printed
     - 1.35
     - 1.37
     - 1.34
     - 
   * - qrange.steer_q40
     - at most 0.833, sizing rule
     - 0.623
     - 0.668
     - 0.574
     - 
   * - qrange.f0_drift_pct
     - at most 3, stretch
     - 1.24
     - 1.48
     - 0.98
     - 

The largest DC VCE is in a lower device of the buffer stack. The transient
VCE comes from 40 cycles of a 20 mV differential tone at f0. The dynamic range
bench will give the VCE of its own two-tone run.

q_max is a stable Q of at least 100 near the stability edge, found by halving
the way from the last stable step of the sweep to the first unstable one, so
its value beyond 100 says where the halving stopped rather than anything of
the design. A decaying ring at Q = 40 gives exp(-40 pi/40) = 0.043, which the
ring figures match.
