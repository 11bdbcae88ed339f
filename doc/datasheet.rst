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
a series loop of the kit's octagonal inductor2, the capacitive divider C1 and C2 and the
input diode of a Gilbert transresistance cell. The crossed follower outputs
drive C1 of the opposite half, so the loop sees a negative resistance alpha Rm
that cancels most of its loss. The control current ICTRL sets Q from about 3
to beyond 40 at the corners of the specification. This draft covers the
schematic, designs/qfilter/qfilter.sch, and its op, ac, qrange, ring and
twotone benches. The layout and the extracted netlist come later, so no figure
here is signed off.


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
       corner. The pin sits at 0.8 to 1.7 V. Q at a fixed ICTRL rises as
       the chip cools, so ICTRL is set at the chip's operating
       temperature. The Q=20 and Q=40 settings made at 27 C oscillate at
       -40 C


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
     - cell spiral, the kit's inductor2 octagon, 9 turns, 8 um wide,
       2.1 um apart, d 146.82 um, 324.58 um across, 20 um feeds
     - 23.71 nH with the feeds, in place of the square spiral of 23.51 nH
       (section 6). A larger L takes a smaller C1 at the same alpha, and
       C1's current sets the follower IM3 (section 4). The model resonates
       at 5.19 GHz and takes two pi sections (doc/spiral_model.rst)
   * - C1, XC1P and XC1N
     - cap_cmim 5.9 x 5.9 um, 53.2 fF
     - alpha of 0.32 of the tank, as low as the Q reach of section 3 allows
   * - C2, XC2P and XC2N
     - cap_cmim 7.125 x 7.125 um, 77.3 fF
     - with C1 and Cx sets f0 to 2.44 GHz at the Q=20 setting at tt. The
       size keeps the fast corner's IM3 slope inside the twotone bench's
       range (section 6)
   * - input diodes D, XDP and XDN
     - npn13G2, 2 emitters, I_D = 1.4 mA
     - r_d = VT/I_D = 18 ohm at 27 C. The followers rather than the diodes
       set the IM3 (section 4), so I_D gave current to I_F
   * - quad, XQ1 to XQ4
     - npn13G2, 2 emitters each, I_Q = 2.2 mA
     - four emitters lower rb and re but add junction capacitance at node
       P, and DR fell to 28.0 dB at tt (section 4)
   * - loads R_L, XRLA and XRLB
     - rppd 2 x 3.9 um, 546 ohm
     - V_RL = R_L I_Q/2 = 0.60 V, so Rm_max = R_L I_Q/(2 I_D) = 429 ohm
   * - VTOP drop, XRTOP
     - rppd 10 x 2 um, 60 ohm
     - V_TOP = 0.13 V, carries only the common-mode I_Q
   * - followers, XQFA and XQFB
     - npn13G2, 1 emitter, I_F = 1.2 mA
     - the followers set the IM3 (section 4)
   * - VTOPF drop, XRTOPF and XRTOPF2
     - rppd 4.5 x 2 um (131 ohm) and 9 x 2 um (65 ohm)
     - V_TOPF = 0.47 V at 2 I_F keeps the follower VCE near 1.0 V. The node
       VCASC between them, 0.32 V below VCC, biases the buffer cascodes and
       splits the buffer stack between its two devices
   * - mirror unit
     - sg13_hv_nmos 10/2 um, 2 fingers, 50 uA, rppd 1 x 10 um below it
     - L of 2 um for matching, 0.14 V of degeneration. Every sink is a whole
       number of units: 2 for IREF, 28 for I_D, 24 for I_F, 22 for each tail
       share, 40 for the buffer tail
   * - tail references, XMR1 and XMR2, tails XME1 and XME2
     - 1 unit each, 22 units each
     - 50 uA each at ICTRL = 0, so I_E1 = I_E2 = 1.1 mA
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
     - drives 50 ohm loads. With the cascode bases on VCASC every VCE of the
       stack stays under 1.43 V at DC and under 1.46 V while the filter
       carries its landing tones, at tt, slow and fast with VCCB 0.3 V
       below, at or above VCC (section 5). The slow-cold crossing is
       section 6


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
lag does not pull f0, and the spiral's 23.71 nH. Cx is what C1 and C2 leave
of it. The figures at tt are given in the table below, from the run of
section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Source
   * - tank capacitance C
     - 163 fF
     - 1/(w0^2 L), f0 = 2.560 GHz at ICTRL = 0
   * - Cx
     - 33 fF
     - C - C1 - C2, spiral and device capacitance
   * - alpha = C1/(C1 + C2 + Cx)
     - 0.33
     - 
   * - Rtot
     - 120 ohm
     - w0 L/Q0 at ICTRL = 0, Q0 = 3.19
   * - steer_q40 at tt, slow and fast
     - 0.800, 0.831, 0.770
     - qrange bench
   * - steering for Q = 40 at slow, 85 C, R_L low
     - 0.968 (q_max 46.2)
     - make sizing-rule (ss, res bcs, cap wcs, hbt wcs, 3.0 V, 85 C)

Rtot is larger than the 59 ohm of the first budget, mostly because the
spiral's substrate branches hold its Q at node X to 5.0 (design review SP-1).
The spiral's metal resistance rises by 4.0e-3 per K, the bulk aluminium value,
because the kit gives none.

The rule is met at the three corners of the specification, where the
octagon's lower loss brought the steering at slow from 0.848 to 0.831, but
not at the crossing. There, with R_L at its low end, the loop reaches Q = 40
only at a steering of 0.968 (on the square spiral it reached no more than
Q = 34.6). The dynamic range at slow and the rule pull alpha, I_D and V_RL
in opposite directions, and every variant of section 4 that met the rule at
the crossing left DR at slow between 32.3 and 32.6 dB (runs on the square
spiral). The crossing stands on signoff/pending under the study of crossings
(design review DN-12). At the crossing of slow transistors against fast
passives (MOS ss, HBT wcs, res and cap bcs, 3.0 V, 85 C) Q = 40 is not
reached at full steering, which fails q_max. It stands on signoff/pending.


4. Dynamic range
================

The twotone bench finds the Q=20 setting with the ac bench's search, then
runs a noise analysis and the tones at that setting (README, section 2).
dr_db is the smaller tone's output power at IM3 = -40 dBc over the noise
integrated across the 3 dB band, both read differentially at OUTP and OUTN
with the test buffer loading them. The level search climbs from 12 mV per
tone until two runs no more than 2 dB apart bracket the lowest crossing of
-40 dBc, and the input level and the output tones are interpolated in dB to
exactly -40.0 dBc between them. pout_dbm is that tone across 100 ohm, the
source's differential resistance. The figures below come from the run of
section 5.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - dr_db (at least 35, stretch 45)
     - 38.90
     - 35.94
     - 41.77
   * - IM3 of the bracketing runs (dBc)
     - -41.14, -37.92
     - -40.78, -38.33
     - -40.72, -37.55
   * - bracket (dB of input level)
     - 1.07
     - 1.00
     - 1.22
   * - input per tone at -40.0 dBc, tone_mv (mV)
     - 25.02
     - 19.32
     - 32.68
   * - output per tone, vout_mv (mV, differential peak)
     - 182.6
     - 159.4
     - 202.7
   * - pout_dbm
     - -7.8
     - -9.0
     - -6.9
   * - band noise, noise_uv (uV rms)
     - 1466
     - 1799
     - 1168
   * - IM3 slope across the bracket (dB per dB)
     - 3.00
     - 2.45
     - 2.60
   * - tone gain less AC gain (dB)
     - 0.16
     - -0.11
     - 0.32
   * - runs of the level search
     - 3
     - 3
     - 4

The paper's relations (17) and (18), applied to the amplifier alone, the
spiral's model and the drawn capacitors, predict DR of 38.6, 36.0 and 40.6 dB
at tt, slow and fast, within 1.3 dB of the figures above, and the band noise
1.3 to 1.4 dB high at every corner (Analysis of the Q-enhanced loop,
section 9, ``make analysis`` at commit a8f2607).

The noise power over the band falls on the device groups as in the following
table, from the same runs. The quad, whose noise the loop returns at its
enhanced gain, holds nearly three quarters at every corner, the pair on I_E1
most of it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Group
     - tt (%)
     - slow (%)
     - fast (%)
   * - quad, XQ1 to XQ4
     - 74.1
     - 72.7
     - 75.6
   * - input diodes
     - 16.5
     - 17.1
     - 16.4
   * - sinks, mirror and steering
     - 2.6
     - 2.9
     - 2.3
   * - loads R_L and the VTOP drops
     - 2.8
     - 3.0
     - 2.5
   * - spiral loss
     - 2.6
     - 2.7
     - 2.3
   * - followers
     - 0.9
     - 1.2
     - 0.7
   * - source resistors
     - 0.4
     - 0.4
     - 0.4
   * - test buffer and capacitors
     - under 0.01
     - under 0.01
     - under 0.01

The IM3 is split by designs/qfilter/studies/im3_split.py, which runs the
tones of the landing level on the filter as drawn and with the followers made
linear (a unity-gain source with the follower's drop and 1/gm in series),
each at its own Q=20 setting. What is left with linear followers is the
diodes' part with the rest of the loop, and the followers' part is the
difference, since the two add nearly in phase. A diode made linear the same
way loses the emitter and base resistance that the loop gain counts on, and
that loop no longer reaches Q = 20, so the diodes' part is not taken alone.
The figures below come from that study at tt and slow, run on the netlist
of commit de8ae3b with the header that ``signoff run`` wrote for the corner
(build/signoff/qfilter/spec/op/CORNER/header.spice) at the landing level of
section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Variant
     - tt, 25.02 mV (dBc)
     - slow, 19.32 mV (dBc)
   * - as drawn
     - -40.01
     - -40.01
   * - linear followers, the diodes' part and the rest
     - -44.08
     - -43.92
   * - followers' part
     - -48.55
     - -48.83

The plan's follower budget (architecture plan, section 3.3) gave the follower
term as 0.66 of the diode's on the first schematic. The study on that
schematic at tt (15.35 mV per tone) gave -40.05 dBc as drawn and -51.38 dBc
with linear followers, a followers' part of -42.80 dBc, so there the
followers carried most of the IM3 and the budget was far too low (design
review DN-1). More I_F, a smaller C1 through a larger L, and a lower alpha
each cut the follower term. On the square spiral the two parts were near
equal at tt (-46.89 and -45.23 dBc) while the diodes' part led at slow, and
on the octagon the diodes' part leads at both corners.

The design was changed in the attempts listed below, each a run of the
twotone bench on a netlist of the schematic with the named sizes changed, on
one core per corner. These runs let the bench report a slope outside 2 to 3.5
dB per dB instead of stopping, and such a figure is marked with an asterisk.
"-" is a corner not run.

.. list-table::
   :header-rows: 1
   :widths: 46 12 12 12 18

   * - Design
     - tt (dB)
     - slow (dB)
     - fast (dB)
     - Q=40 at the crossing
   * - first schematic: 5.5 turns, alpha 0.41, I_D 1.8, I_F 0.8, I_Q 2.0 mA
     - 33.0
     - 30.4
     - 36.6
     - steering 0.785
   * - quad of four-emitter devices
     - 28.0 *
     - -
     - -
     - -
   * - I_D 2.0 mA
     - 32.8
     - -
     - -
     - -
   * - I_F 1.2 mA (idd over 8 mA)
     - 35.1
     - -
     - -
     - -
   * - I_D 1.6, I_F 1.0 mA
     - 34.2
     - -
     - -
     - -
   * - 6.5 turns, C retuned, I_D 1.6, I_F 1.0 mA
     - 36.2
     - 33.5
     - -
     - -
   * - 6.5 turns, I_D 1.4, I_F 1.1 mA
     - 36.3
     - 33.8
     - -
     - -
   * - 7.5 turns, I_D 1.4, I_F 1.1 mA
     - 37.8
     - 35.0
     - -
     - -
   * - 7.5 turns, alpha lower, I_D 1.4, I_F 1.1 mA
     - -
     - 35.3
     - -
     - -
   * - 7.5 turns, alpha lower, I_D 1.4, I_F 1.2, I_Q 2.2 mA (chosen)
     - 38.6
     - 35.8
     - 41.7
     - Q 34.6 at most
   * - chosen with I_D 1.2 mA
     - 37.8 *
     - 35.1
     - 37.0 *
     - steering 0.945
   * - chosen with alpha up, I_D 1.2, I_F 1.3 mA
     - -
     - 32.6 *
     - -
     - steering 0.826
   * - chosen with I_D 1.2 mA, R_L up 18 %, V_TOP halved
     - -
     - 32.3 *
     - -
     - steering 0.832
   * - chosen with alpha up, I_D 1.2 mA, R_L up 10 %, V_TOP halved
     - -
     - 32.3 *
     - -
     - steering 0.809

The chosen design holds dr_q20 at the three corners with 0.8 dB to spare at
slow, inside the idd row (7.89 mA at fast), and reaches Q = 40 at every
corner of the specification. It does not hold the sizing rule of section 3.
The design is not weakened so that the degeneration_shorted fault is caught.
The degeneration_shorted fault (every sink's rppd shorted) raises DR rather
than lowering it, as the design review expected (DR-6): 39.2 dB at tt against
38.6 dB, 36.6 dB at slow, the worst corner, against 35.8 dB, and 42.3 dB at
fast against 41.7 dB, from the fault run of ``make signoff``. The lost output
resistance raises I_D, and the shared gate line keeps the mirror noise common
mode.

One twotone run took 116 s on one core at tt (24 AC runs, the noise run,
three tone records of 103 ns at a 6.1 ps step and three records at the
landing level for VCE), and one ring run 99 s. ``make signoff``, build
included, took 10.5 minutes on 8 cores and 30.5 minutes of processor time,
of which the spec group took 255 s and the faults 368 s (design review
DR-11).


5. Figures at schematic level
=============================

The benches run on the xschem netlist at the three corners of the
specification, with 10 mismatch samples at tt for f0_q20, f0_q20_setting and
q_max. The figures below come from ``signoff run signoff/qfilter.toml --only
spec`` at commit de8ae3b, on the octagonal spiral with C2 of 7.125 um, and
f0 and Q at slow and fast from the op bench, which finds the same Q=20
setting (design review SC-1). The setting rows hold the Q of that setting
within 2 % of 20, so no figure taken at another setting can pass.

.. list-table::
   :header-rows: 1
   :widths: 24 16 13 13 13 21

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - tt, 10 samples
   * - ac.f0_ghz
     - 2.2 to 2.7
     - 2.435
     - 2.304
     - 2.572
     - 2.433 to 2.442
   * - ac.q and op.q, the Q=20 setting
     - 19.6 to 20.4
     - 19.997
     - 20.003
     - 19.999
     - 19.996 to 20.003
   * - qrange.q_min
     - at most 10
     - 3.19
     - 2.81
     - 3.70
     -
   * - qrange.q_max
     - at least 40
     - 117
     - 169
     - 249
     - 110 to 324
   * - qrange.unstable_ictrl_ua (uA)
     - printed
     - 48
     - 52
     - 48
     - 48 to 56
   * - ring.ratio_q40, worst burst
     - at most 0.5
     - 0.045
     - 0.046
     - 0.046
     -
   * - op.idd_ma
     - at most 8
     - 7.83
     - 7.78
     - 7.89
     -
   * - op.vce_max (V)
     - at most 1.5
     - 1.30
     - 1.31
     - 1.30
     -
   * - op.vce_max, VCCB 0.3 V below and above VCC (V)
     - at most 1.5
     - 1.30, 1.41
     - 1.31, 1.40
     - 1.30, 1.43
     -
   * - twotone.vce_signal_max (V)
     - at most 1.5
     - 1.447
     - 1.453
     - 1.447
     -
   * - op.quad_vcb_min (V)
     - printed
     - 0.127
     - 0.031
     - 0.230
     -
   * - twotone.quad_vcb_signal_min (V)
     - printed
     - -0.098
     - -0.170
     - -0.015
     -
   * - twotone.dr_db
     - at least 35
     - 38.9
     - 35.9
     - 41.8
     -
   * - twotone.dr_db, stretch
     - at least 45
     - 38.9
     - 35.9
     - 41.8
     -
   * - qrange.steer_q40
     - at most 0.833, sizing rule
     - 0.800
     - 0.831
     - 0.770
     -
   * - qrange.f0_drift_pct
     - at most 3, stretch
     - 1.35
     - 1.61
     - 1.09
     -

The largest DC VCE is in a lower device of the buffer stack, and with VCCB
0.3 V above VCC in a cascode. vce_signal_max is the largest VCE of any HBT
over a two-tone record at the corner's own landing level (section 4), with
VCCB 0.3 V below, at and above VCC. The signal adds about 0.14 V to the
lower devices and about 0.04 V to the cascodes, so VCASC sits 0.32 V below
VCC, where at tt the largest VCE under signal is 1.447 V, in a lower
device, with VCCB 0.3 V above VCC (design review RV-1).

The quad's base-collector junctions are reversed by 31 mV at DC at slow and
go 0.17 V forward at the peaks of the landing tones there, 0.10 V at tt. No
row holds these figures. They are printed so that the layout's IR drops on
VTOP and the quad bases show in them (design review RV-6).

The ring bench bursts at the Q=40 setting with 2 mV, with the corner's
landing level and with 10 dB more (79, 61 and 103 mV at tt, slow and fast),
and every ring decays with a ratio of 0.044 to 0.046. A decaying ring at
Q = 40 gives exp(-40 pi/40) = 0.043.

q_max is a stable Q of at least 100 near the stability edge, found by halving
the way from the last stable step of the sweep to the first unstable one, so
its value beyond 100 says where the halving stopped rather than anything of
the design.

A draw of 40 mismatch samples at tt with seed 20261220, which CI does not
use (``signoff sim signoff/qfilter.toml ac qrange --corner tt --samples 40
--seed 20261220``), gave f0 2.410 to 2.425 GHz, q_max at least 106 and
steer_q40 0.775 to 0.862 in every sample on the square spiral, before this
draft moved to the octagon. It was not run again on the octagon.


6. Slow and cold crossing
=========================

The crossing of ss MOS, wcs resistors, capacitors and HBTs, 3.0 V and -40 C
is not a corner of the specification, and the study of the crossings is
open on signoff/pending. It was run once outside signoff with the op and
twotone bench drivers on the schematic with the square spiral, with a header
written as for ``make sizing-rule``, and not again on the octagon, which the
crossings study (step 9 of the order of work) runs. The figures are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - op.vce_max, VCCB 0.3 V below, at and above VCC (V)
     - 1.392, 1.393, 1.498
     - at most 1.5
   * - twotone.vce_signal_max (V)
     - 1.501
     - at most 1.5
   * - twotone.dr_db (dB)
     - 28.8
     - at least 35
   * - twotone.tone_mv, landing (mV per tone)
     - 7.91
     - 
   * - op.idd_ma (mA)
     - 7.75
     - at most 8

The buffer cascode takes 1.50 V with VCCB 0.3 V above VCC, because the
higher VBE at -40 C adds to both devices of the stack. DR falls to 28.8 dB,
with IM3 at -32.8 dBc already at 12 mV per tone. The emitter resistance of
the diodes and the quad grows against VT at cold, and the quad pairs, which
carry unequal drops r_e I at the Q=20 setting, no longer cancel each other's
cubic term. Both figures fail. The cause, a candidate split of the emitters
and its figures are in the design review (CR-1), and the crossing stays open
on signoff/pending.


7. Square and octagonal spiral
==============================

The square spiral of the earlier drafts (7.5 turns, 8 um wide, 2.1 um apart,
330 um across) could not pass lvs, so the tank spiral is now the kit's
octagonal inductor2 (9 turns, 8 um wide, 2.1 um apart, 324.58 um across).
Both are compared in the table below. The spiral figures come from
``python3 -m otter_tank.spiral_model build/models/inductor2.spice`` at commit
19ee46e for the square and at this draft for the octagon. The filter figures
come from ``signoff run signoff/qfilter.toml --only spec`` at commit 19ee46e
(square, C2 7.2 um) and at commit de8ae3b (octagon, C2 7.125 um). Q at LA is
taken with LB and SUB grounded.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Square
     - Octagon
     - Change
   * - L with the feeds at 2.45 GHz (nH)
     - 23.51
     - 23.71
     - +0.9 %
   * - R at 2.45 GHz (ohm)
     - 21.90
     - 22.01
     - +0.5 %
   * - Q of the metal, omega L/R at 2.45 GHz
     - 16.5
     - 16.6
     -
   * - Q at LA at 2.45 GHz
     - 4.81
     - 4.99
     - +3.7 %
   * - self resonance (GHz)
     - 5.08
     - 5.19
     - +2.2 %
   * - f0 at the Q=20 setting, tt, slow, fast (GHz)
     - 2.418, 2.288, 2.554
     - 2.435, 2.304, 2.572
     - +0.7 % at tt
   * - q_max, tt, slow, fast
     - 152, 201, 564
     - 117, 169, 249
     -
   * - steer_q40, tt, slow, fast
     - 0.817, 0.848, 0.789
     - 0.800, 0.831, 0.770
     -
   * - dr_db, tt, slow, fast
     - 38.62, 35.81, 41.72
     - 38.90, 35.94, 41.77
     -

The octagon's TopMetal2 is shorter, so its oxide and substrate branches are
smaller (Cox 191.8 against 199.9 fF), which raises its Q at LA and its self
resonance. Its TopMetal1 leads and crossovers and their TopVia2 cuts add
series resistance, which leaves R close to the square's. The lower loss
moves the Q=20 and Q=40 settings to less steering. q_max is the stable Q
found near the stability edge and says where the halving of section 5
stopped rather than anything of the design.

With C2 unchanged at 7.2 um the octagon gave f0 of 2.424 GHz at tt
(``signoff sim signoff/qfilter.toml op --corner tt``), within 1 % of the
square's, but the twotone bench refused the fast corner, because the IM3
across its landing bracket rose only 1.48 dB per dB (design review OS-9).
C2 was therefore set to 7.125 um, which keeps the slope inside 2 to 3.5 at
fast (2.60) and f0 at tt within 1 % of 2.418 GHz (+0.71 %).
