..
   ======================================================================
   design_review.rst
   Review findings of the qfilter plan
   ======================================================================

=============
Design review
=============

The qfilter block is a fully differential Q-enhanced active-RLC bandpass
filter at 2.45 GHz after Duncan, Martin and Sedra ("A Q-Enhanced Active-RLC
Bandpass Filter", IEEE Transactions on Circuits and Systems II, May 1997).
Each half is a series loop of a TopMetal2 spiral, the capacitive divider C1 and
C2, and the input diode of a Gilbert transresistance cell. The crossed
follower outputs feed C1 to cancel the loop loss. ICTRL steers a fixed quad
current between the two pairs and so sets Q from about 3 to beyond 40 at the
corners of the specification.

The findings of section 1 and 2 were raised against the architecture plan
before any part of the filter was built, and each row names the step of the
order of work (the architecture plan, section 12) that builds its cover.
Section 3 holds the review of the first landing (the foundation, HbtPair and
GuardRing), section 4 the findings of the spiral step, section 5 those of
the filter schematic, section 6 the review of the schematic landing,
section 7 the findings of the dynamic range step, section 8 the review
of the schematic landings, section 9 the findings of the primitives step and
section 10 the review of the analysis, primitives and repair landings.
Section numbers in the tables of sections 1 and 2 refer to the architecture
plan.


1. Plan review
==============

The findings of the design review of the architecture plan are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 7 32 30 25

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - Each follower carries the C1 share of the loop current, and its VBE
       cubic adds to the diode's. With alpha 0.5, I_F 0.5 mA and I_D 1.8 mA
       it was 2.9 to 3.9 times the diode term, which cost 5 to 7.7 dB of
       per-tone level at IM3 = -40 dBc and left DR near 33 dB at 27 C.
     - The follower term is carried in the budget and in the (18) code.
       alpha is near 0.35, I_F is 0.8 mA and the current is split again to
       7.5 mA (section 3).
     - twotone bench at tt, slow and fast in ``signoff run``, and
       designs/qfilter/studies/im3_split.py at tt and slow (datasheet,
       section 4). The followers carried most of the IM3 even at I_F
       0.8 mA (DN-1). The (18) check is not built yet (order of work, step
       4, paper analysis as code).
   * - DR-2
     - high
     - alpha Rm_max was 55.6 ohm against 54.7 ohm needed for Q = 40 at 27 C.
       Rtot rises by 6 to 9 ohm at 85 C (VT/I_D, VT/I_F and spiral metal), so
       the largest Q was 15 to 23, and 22 at 27 C with R_L at -10 %.
     - Full steering with V_RL = 0.4 V (Rm_max = V_RL/I_D) and the sizing
       rule alpha Rm_max >= 1.2 (Rtot - w0 L/40) at slow, 85 C and R_L low
       (section 2.2). The PTAT bias proposed there as the first remedy is
       withdrawn (SR-2).
     - qrange bench at every corner (datasheet, section 5): Q = 40 is
       reached at a steering of 0.817 (tt), 0.848 (slow) and 0.789 (fast),
       and the rule needs at most 0.833. ``make sizing-rule`` (ss, res bcs,
       cap wcs, hbt wcs, 3.0 V, 85 C) reaches Q 34.6 at most, so the rule
       is open again since the dynamic range step (DN-12). The other
       crossings are run in order of work, step 8.
   * - DR-3
     - high
     - The feedback fraction was taken as C1/(C1 + C2) without Cx. With
       C1 = C2 = 122 fF and Cx = 65 fF the real fraction is 0.39, which caps
       Q at 34.6 at tt.
     - alpha = C1/(C1 + C2 + Cx) in every budget and in the code
       (section 2.1).
     - alpha = 0.41 with Cx = 32 fF, taken from f0 at ICTRL = 0 at tt
       (datasheet, section 3), and the qrange bench at tt (section 5). The
       (8), (9) check is not built yet (order of work, step 4, paper
       analysis as code).
   * - DR-4
     - medium
     - An AC magnitude cannot tell a pole pair from its mirror image in the
       right half plane. At -40 C the AC Q read 23, 139, 212, 60 and 30 for
       Rm of 80 to 112 ohm while the loop was unstable above 100 ohm, so a
       bisection for Q = 40 had no bracket and settled in oscillation.
       OUTP/OUTN also has a null near Rm = alpha R_out.
     - Stability is decided at every step from a pole-zero analysis or the
       sign of the phase slope. A sweep stops at its first unstable step, a
       bisection runs only inside a bracket checked stable, and Q is taken
       from the spiral current (section 8).
     - tests/test_measure.py (a stable pole pair and its mirrored twin, a
       sweep that stops at the first unstable step, an unstable midpoint
       inside a stable bracket) and the qrange and ring benches of
       section 5, whose sweeps stop at their first unstable setting, 52 uA
       at tt, 56 uA at slow, 48 uA at fast and 48 to 60 uA over the tt
       samples.
   * - DR-5
     - medium
     - At a fast and hot crossing with R_L at -10 % the largest Q is about
       12.8. A bisection with a fixed count stops at the end of the range,
       f0 and DR are measured at Q = 12.8 with 3.9 dB of DR not earned, and
       the ring test passes. The ring windows were not defined.
     - A search that finds no bracket, or ends more than 2 % from its
       target, prints the Q reached and fails. The IM3 confirmation fails
       outside -40 +- 0.5 dBc. The ring envelope over cycles 45 to 55 is
       compared with cycles 5 to 15 (section 8).
     - tests/test_measure.py (no bracket, 1.9 % and 2.1 % from the target,
       ring data ending just before and after cycle 55) and the ac, qrange
       and ring benches of section 5: the Q=40 setting reads 40.01, 40.02
       and 40.02 and its ring ratio 0.045, 0.045 and 0.044 at tt, slow and
       fast. The IM3 window of -40 +- 0.5 dBc gave way to a bracket of at
       most 2 dB interpolated to -40.0 dBc (RV-4).
       Since RV-2 the ac and op benches print their figures at the nearest
       stable setting with its Q, and the setting rows fail such a figure.
   * - DR-6
     - medium
     - Shorting the sink degeneration moves DR by only 0.04 to 0.5 dB. The
       shared gate line already makes the mirror noise common mode, and the
       lost output resistance raises I_D by 2 to 5 %, which can even raise
       DR.
     - None. The design is not weakened to catch this fault. If the fault
       is not caught it is listed as an expected miss with this analysis,
       and the datasheet gives DR with and without degeneration
       (section 3.3).
     - [[fault]] degeneration_shorted, run on the schematic by ``signoff
       run``. Missed as expected: DR rises to 39.2 dB at tt (38.6 dB
       with degeneration), 36.6 dB at slow (35.8 dB) and 42.3 dB at fast
       (41.7 dB), datasheet section 4. Listed on signoff/pending as
       qfilter:faults:degeneration_shorted.
   * - DR-7
     - medium
     - Current noise at node P reaches the output through Rtot - r_d rather
       than r_d, and amplifier noise also reaches OUTP/OUTN directly, which
       costs about 2.2 dB. The quad's rb + re costs about 1.6 dB more for
       every 10 ohm.
     - Budget corrected (section 3.3). The (16) code uses the full
       transfers and is checked against .noise of the transistor-level
       filter.
     - Noise table of the datasheet (section 4) from the twotone bench at
       tt, slow and fast: the quad holds 72 to 75 % of the band noise and
       the diodes 17 %. The (16) check is not built yet (order of work,
       step 4, paper analysis as code).
   * - DR-8
     - medium
     - Seen from node X the spiral resonates at 4.8 to 6.1 GHz with Cx of 80
       to 50 fF, so over most of that range the band lies above half the
       self resonance, where a single pi section stops holding. An extractor
       that also counts the spiral's area capacitance (about 140 fF) lowers
       f0 to 2.14 to 2.27 GHz at cap wcs.
     - The model states its validity limit and a test enforces it, with a
       two-section ladder where it binds. The extractor leaves out every
       shape inside the spiral marker (sections 3.1 and 5).
     - Model half: ``test_sections_follow_the_self_resonance``,
       ``test_ladder_where_one_section_is_invalid_keeps_the_totals`` and
       ``test_ngspice_takes_the_ladder_where_one_section_is_invalid`` in
       tests/test_spiral_model.py. The filter's 7.5-turn spiral resonates
       at 5.08 GHz on its own and takes two sections. The extractor half is not built yet
       (order of work, step 6, parasitic extractor), and its test can run on
       the filter only once the filter layout exists in step 7.
   * - DR-9
     - low
     - With VCCB = VCC the buffer's two-device stack holds 2.36 to 2.56 V,
       and its tail sink is left with 0.44 V at 3.0 V and -40 C.
     - Cascode base near the middle of the stack and the tail sized for that
       corner (section 2.5). This assumes VCCB equal to VCC and is extended
       to a supply difference by SR-1.
     - op bench (datasheet, section 5): vce_max 1.30 V (tt), 1.31 V (slow) and 1.30 V (fast), the largest in the
       buffer stack. The row vce_max_vccb holds it with VCCB 0.3 V below and
       above VCC, and vce_max_signal under the landing tones (RV-1). The
       crossings are run in step 8.
   * - DR-10
     - low
     - The extractor as first described wrote only wire R and C, with no way
       for the devices and the spiral model to enter the extracted netlist.
     - Devices come from the ``signoff extract`` netlist with Magic's
       capacitors dropped, each spiral enters as its model subcircuit,
       marker shapes are excluded and the ratio to Magic's capacitance is
       printed (section 6).
     - Extractor test on the filter. Not built yet (order of work, step 6,
       parasitic extractor), and run on the filter once its layout exists
       in step 7.
   * - DR-11
     - low
     - CI holds about 21 long transients, 550 AC solves on extracted
       netlists and three rebuild cycles for faults. It fits in 60 minutes
       only if one two-tone run takes under about a minute.
     - One two-tone run is timed at the schematic step (section 8).
     - One ac run took 16.4 s (22 ngspice runs) and one ring run 19.7 s
       (22 AC runs and a 4488-point transient) at tt on the schematic, on
       one core each (section 5). One twotone run took 59 s at tt on the
       schematic (22 AC runs, the noise run and three transients of 103 ns
       at a 6.1 ps step), on one core, and the spec group of ``signoff
       run`` took 210 s on 8 cores. With the VCE records of RV-1 and the
       bursts of RV-3 one twotone run takes 116 s and one ring run 99 s at
       tt on one core, and the spec group 255 s on 8 cores. The two-tone
       run is timed again on the extracted netlist in step 7.


2. Second review
================

Two further cases were raised against the plan. Each was checked against the
plan's own figures, and SR-1 also with the study deck
``designs/qfilter/studies/buffer_vce.sp`` (kit ``hbt_typ`` models at -40 C,
ideal sources and resistors around a follower at I_F = 0.8 mA and a cascoded
pair of Nx=2 devices at 2 mA). The following table gives each case and the
rule adopted.

.. list-table::
   :header-rows: 1
   :widths: 6 7 22 30 22 13

   * - ID
     - Severity
     - Case
     - Result
     - Rule
     - Status
   * - SR-1
     - medium
     - The buffer pair's bases follow OUTP/OUTN (VCC - V_TOP - V_RL - VBE),
       so its emitters sit at VCC - 0.6 V - 2 VBE, while its cascode base is
       divided from VCCB. When VCC is low and VCCB high the lower device
       takes the supply difference in its VCE. A bench that feeds both pins
       from the corner's one supply never sees this.
     - The case holds. With VBE = 0.93 V the lower VCE at -40 C is 1.55 V
       for VCC 3.0 V and VCCB 3.3 V, against 1.28 V with both at 3.0 V. The
       study deck gives vce_lower of 1.231 V at (VCC, VCCB) = (3.3, 3.3),
       1.256 V at (3.0, 3.0), 1.528 V at (3.0, 3.3) and 0.934 V at
       (3.6, 3.3). The kit VBE of one emitter at 1 mA and -40 C is 0.927 V
       (diode connected, self-heating on). The lower VCE is 28 mV over the
       vce_max row rather than 50 mV, mostly because the follower VBE at
       0.8 mA is 0.913 V. It rises by 0.91 V per volt of VCCB at fixed VCC.
     - The cascode base is derived from VCC, not VCCB, so the lower VCE is
       about 0.6 V + VBE - 0.085 VCC (1.22 to 1.28 V at -40 C) and does not
       depend on VCCB. Its divider current is drawn from VCC and counts in
       idd. VCCB must stay within 0.3 V of VCC, both in 3.0 to 3.6 V. The op
       bench runs at -40 C and 85 C with VCCB - VCC at -0.3 V and +0.3 V
       besides the tracked corners, and holds both devices of the stack to
       vce_max.
     - Built. The cascode bases sit on VCASC, the middle of the VTOPF drop,
       which follows VCC. The row vce_max_vccb runs the op bench with VCCB
       0.3 V below and above VCC at every corner (section 5, SC-7).
   * - SR-2
     - medium
     - The plan's first remedy for low Q at 85 C makes I_D and I_F PTAT
       while I_Q stays fixed. Rm_max = V_RL/I_D with V_RL = R_L I_Q/2, so a
       larger I_D lowers alpha Rm_max by more than it saves in Rtot, and the
       extra current breaks the idd row.
     - The case holds. At I_D = 1.8 mA, V_RL = 0.4 V and alpha = 0.35,
       alpha Rm_max is 77.8 ohm. A PTAT I_D rises by 358 K/300 K (19.3 %)
       to 2.15 mA at 85 C and alpha Rm_max falls to 65.2 ohm. VT/I_D falls
       from 17.1 to 14.4 ohm and VT/I_F saves about 0.8 ohm through
       alpha squared, so the loop ends about 9 ohm further from Q = 40. Any
       rise of I_D loses margin while alpha V_RL (0.14 V) exceeds VT (31 mV
       at 85 C). A 10 % rise of the total takes 7.5 mA to 8.25 mA, over the
       8 mA row. Note that R_L and I_Q trade one for the other at a fixed
       V_RL and leave Rm_max unchanged, so the I_Q/I_D ratio is a lever only
       through V_RL.
     - I_D and I_F are fixed ratios of IREF with no PTAT share. The sizing
       rule of section 2.2 is met through V_RL within the headroom table
       (for example a smaller V_TOP, as in the feasibility run of
       section 3.3), through alpha, or through I_D weighed against DR,
       inside the 8 mA idd row.
     - Built. I_D and I_F are whole units of the IREF mirror. The rule was
       met through V_RL (0.55 V) and alpha (0.41) on the first schematic.
       The dynamic range step took V_RL to 0.60 V and alpha to 0.32, and
       the rule is broken there (DN-12): ``make sizing-rule`` fails.


3. Review of the first landing
==============================

Two independent reviews read the first landing, each in its own copy of the
repository, and ran every case below unless the row says it was reasoned. One
hunted ordinary operation and the limits of the primitives (RA), the other the
project's own checks, tests, build and CI (RB). The following table gives each
finding, its fix and the test that covers it. RA-3 and RB-1 are one finding,
as are RA-4 and RB-2.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RA-1
     - high
     - HbtPair(spacing=0.315) was accepted and failed DRC (metal2_drw_Offgrid):
       any spacing of an odd number of grid steps put the emitter strap half
       a step off the grid. The ring's SUB label had the same fault.
     - The strap's middle and the ring labels are snapped to the kit grid.
     - ``test_every_drawn_coordinate_is_on_the_grid`` (spacings 0.31, 0.315,
       1.005 and 19.995 um).
   * - RA-2
     - medium
     - GuardRing(box=(0, 0, 0.37, 0.37)) was accepted and failed Act.e and
       pSD.l, the enclosed-area rules.
     - The hole's Activ and pSD areas are held to Act.e and pSD.l, read from
       the kit.
     - ``test_just_past_each_limit_raises`` (a 0.555 um square box) and
       ``test_smallest_box_and_width_are_accepted`` (0.37 x 20 and 0.56 um
       square).
   * - RA-3, RB-1
     - high
     - The ring check passed an hbt_pair whose guard ring had a gap in its
       diffusion, or only one side left, because the dummies' Metal1 reached
       the closed substrate rings inside the npn13G2 PCells.
     - Only the tap and strap polygons under the label are judged, each must
       have a hole, and every device of the cell must lie in it.
     - ``test_gap_in_the_ring_diffusion_fails`` and
       ``test_device_moved_out_of_the_ring_fails`` (hbt_pair and
       hbt_pair_most), ``test_device_marker_must_lie_in_the_hole``.
   * - RA-4, RB-2
     - medium
     - A Metal2 bar with Via1 onto both rings of guard_ring (SUB and NW) was
       not seen as a short, so the stand-in for the refused LVS of
       guard_ring missed it.
     - Connectivity from diffusion through Cont up to TopMetal2 is extracted
       with KLayout, and two ring ports on one net fail.
     - ``test_bar_across_both_rings_is_a_short`` (one case per metal),
       ``test_bar_on_one_ring_or_missing_a_cut_is_no_short``.
   * - RA-5
     - low
     - HbtPair spacing 0 (abutted outlines) is legal in DRC and LVS but
       refused, and the 20 um and 4-dummy bounds read as kit rules.
     - Kept as design limits (pSD.b between the devices' own rings keeps the
       dummies' matching role), and the messages now say "a design limit".
     - ``test_just_past_each_limit_raises`` in tests/test_hbt_pair.py.
   * - RA-6
     - low
     - Each LEF obstruction was one bounding box per layer, which covered
       the hbt_pair's signal pins (read from the committed LEF, not run).
     - One obstruction per drawn piece of metal and per device outline, with
       pieces inside a larger one left out.
     - ``test_lef_obstructions_leave_the_signal_pins_free``, and the lef
       check of ``signoff run``.
   * - RA-7
     - low
     - The ring width limit was the tap PCell's 10 mm parameter limit, where
       the contact count grows with the square of the width.
     - Ring and tie widths are held to 10 um, a design limit.
     - ``test_just_past_each_limit_raises`` (10.005 um).
   * - RA-8
     - low
     - check_rings with no port returned no problem, a pass with nothing
       judged.
     - An empty port list raises.
     - ``test_no_ring_port_is_no_pass``.
   * - RA-9
     - low
     - The ring's contact space was written as 0.22 um instead of being read
       from the kit. The npn13G2 terminal bars are copied from the PCell and
       only the outline is compared when it is placed (reasoned).
     - The contact pitch is read from Cnt.b1. The terminal bars stay open:
       draw() still compares the outline only.
     - DRC of every cell in ``signoff run``. Open for the terminal bars.
   * - RB-3
     - medium
     - With a port labelled twice, the result depended on which label came
       first in the file.
     - Every label of a port must lie on one net and on its own ring.
     - ``test_port_labelled_twice_is_judged_in_either_order``.
   * - RB-4
     - medium
     - The exit code of the ring check's command line was never tested on a
       found problem.
     - Tests added.
     - ``test_command_line_exit_codes``,
       ``test_built_folder_with_one_broken_cell_fails``.
   * - RB-5
     - medium
     - No test failed when the tap kind was ignored or a contact lay off the
       diffusion.
     - Negative cases added, and a contact under the strap that lands on
       neither Activ nor GatPoly now fails.
     - ``test_sub_ring_without_psd_fails``,
       ``test_nw_tie_without_nwell_fails``,
       ``test_contacts_moved_off_the_activ_fail``,
       ``test_one_contact_just_past_the_activ_edge_fails``.
   * - RB-6
     - medium
     - A renamed cell left its old GDS and views behind, which a local
       sign-off then judged in place of the new cell.
     - The GDS and view writers empty their folders first, commit-views
       mirrors the build, and a test ties the sign-off cell list to CELLS.
     - ``test_signoff_lists_exactly_the_built_cells``.
   * - RB-7
     - medium
     - A changed kit (a copy with pSD.c1 at 0.05 um) rebuilt nothing.
     - A stamp of the kit's path and the hash of its layer table, rule
       tables, PCell library and ITF is a prerequisite of every built view,
       as is the Makefile.
     - Run: ``make gds views`` twice does nothing the second time, and a
       changed stamp rebuilds all.
   * - RB-8
     - low
     - On a clone with no shared lock, ``signoff run`` notes the lock check
       as N/A, and the README called the pending list a copy of the lock.
     - The README now says the pending list may only drop or narrow the
       locked rows and add 'tool:' rows. CI does not name the shared lock
       by rule, so it relies on signoff's own lock check where the lock is
       present.
     - ``signoff lock`` before each landing.
   * - RB-9
     - low
     - The outline test never read the LEF SIZE, the nwell_width grid limit
       had no test, and a .lyp source such as ``*/*@*`` raised a bare int()
       error. Test subprocesses stop after a time in seconds.
     - The outline test parses SIZE, the grid case is added, and the layer
       table error names the file and the source. The time-outs stay: they
       only stop a hung tool and fail the test, and no measurement depends
       on them.
     - ``test_cell_outline_matches_the_lef_size``,
       ``test_layer_source_that_is_not_a_pair_names_the_file``.


4. Findings of the spiral step
==============================

The spiral model and its sign-off raised the findings below, which bear on the
filter's budget and on sign-off itself.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Case
     - Action
     - Status
   * - SP-1
     - high
     - The model of the planned spiral gives Q = 6.0 at 2.45 GHz seen from
       LA with LB grounded, where the metal alone gives 14.3, because the
       oxide and substrate branch of a 50 ohm cm substrate loses most near
       this frequency. At omega L = 249 ohm that is about 24 ohm more loss
       than the budget's spiral Q of 12 allowed, so Rtot rises from about
       59 ohm towards 80 ohm, and the sizing rule of the architecture plan
       (section 2.2) then asks for alpha Rm_max near 90 ohm against 77.8 ohm
       in the budget. The substrate depth of the model is an assumption, and
       halving or doubling it moves the loss a great deal.
     - To be decided at the filter schematic: a patterned ground shield
       under the spiral (the subject of Yue and Wong's paper), a larger
       V_RL, or a smaller alpha. The model's substrate branch is the part
       to confirm first.
     - Met on the first schematic with alpha 0.41 and V_RL 0.55 V (SC-3).
       The dynamic range step moved to alpha 0.32 and V_RL 0.60 V, where the
       sizing rule is broken (DN-12), so the shield is the next remedy.
   * - SP-2
     - low
     - The spiral brings about 34 fF per side at 2.45 GHz (plus Cs of
       4.15 fF across it), less than the 50 to 80 fF of the architecture
       plan, section 3.1.
     - Cx is taken from f0 at the filter schematic.
     - Cx is 32 fF at tt, spiral and devices together (datasheet,
       section 3).
   * - SP-3
     - medium
     - The kit's LVS deck measures a square spiral as if it were its own
       octagon (nr_r is the count of TopMetal2 pieces, d the outline less
       the turns, 0 here), and signoff compares both, so no true schematic
       matches. Terminals LA, LB and SUB and the sizes w and s do match.
     - The schematic names the spiral's own sizes turns and dout, which the
       model reads. ``make layout-check`` compares turns, width, spacing and
       outer size with the schematic in place of the refused LVS.
     - Closed by the octagon (section 11, OS-1), whose lvs passes; the
       'tool:' row qfilter:lvs:spiral* is gone. ``make layout-check``
       and the fault spiral_turn_short stay on the octagon.
   * - SP-4
     - medium
     - signoff refuses the model's own netlist as the spiral's extracted
       view, since the oxide capacitance sits inside inductor2 rather than
       as wiring (Magic finds 160.7 fF on the planned spiral, the model
       holds 158.1 fF).
     - The spiral's pex comes with the project's extractor.
     - Locked row qfilter:pex:spiral* on the pending list.


5. Findings of the filter schematic step
========================================

The schematic and its four benches were run with ``signoff run
signoff/qfilter.toml --only spec`` on the xschem netlist of this step, at tt,
slow and fast and with 10 mismatch samples at tt. Every schematic item held.
The figures per corner are in the datasheet, section 5, and in the rows above.
The step raised the findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Case
     - Action
     - Status
   * - SC-1
     - medium
     - signoff runs a row that has mismatch samples at the tt samples alone,
       so f0_q20 and q_max were judged at neither slow nor fast, although the
       specification holds every binding row at every corner.
     - Two rows of the project's configuration, f0_q20_corners and
       q_max_corners, hold the same figures to the same limits with no
       samples.
     - Both held at schematic level: f0 2.275 to 2.577 GHz, q_max 118 to
       194.
   * - SC-2
     - low
     - An NMOS mirror cannot subtract ICTRL from a fixed current, so the
       steering needs a current sourced from VCC.
     - An hv-PMOS mirror (XMPD, XMPT, XMPB) feeds the hv-PMOS steering
       pair XMP1 and XMP2 (RC-2). The MirrorArray primitive is NMOS only.
     - Open for the filter layout, which draws the PMOS pair from the kit's
       PCell.
   * - SC-3
     - medium
     - The spiral's substrate loss (SP-1) puts Rtot at 93 ohm at tt (Q0 =
       2.80 at 2.56 GHz), so alpha is 0.41 and V_RL 0.55 V, against 0.25
       and about 0.4 V in the feasibility run of the architecture plan. The
       follower IM3 term is then 0.66 at the Q=20 setting, 2.2 dB of
       per-tone level.
     - I_F stays at 0.8 mA, because 1.0 mA would put idd at 8.08 mA at fast
       (datasheet, section 4).
     - Open. dr_q20 is decided by the twotone bench (step 3b).
   * - SC-4
     - low
     - The greatest Q on a fixed grid of settings depends on where the grid
       falls against the stability edge. The first run read q_max of 42.1
       in one tt sample and 1250 in another.
     - After the sweep, ``refine_edge`` halves the way from the last stable
       to the first unstable setting until a stable Q of 100 is seen.
     - tests/test_measure.py (test_refine_edge_*, and q_range over refined
       steps). q_max now reads 122 to 10729 over the samples.
   * - SC-5
     - low
     - Near the stability edge the band can be narrower than three samples
       of the coarse sweep.
     - The AC deck adds sweeps of +-1 % and +-0.1 % around the peak (401
       points each), which resolve Q up to about 7e4.
     - A setting closer still to the edge stops the bench with "too few
       points in the band". None did in the runs of this step.
   * - SC-6
     - low
     - f0 at the Q=20 setting is 2.275 GHz at slow, 75 MHz above the row,
       and the layout's capacitance at node X will lower it.
     - C2 is set again from the extracted netlist at the layout step.
     - Open, for the filter layout (order of work, step 7).
   * - SC-7
     - medium
     - With the cascode bases on VTOPF, VCCB 0.3 V above VCC put the
       cascode VCE at 1.538 V at tt, over the vce_max row, as SR-1 warned
       for a base taken from VCCB.
     - The VTOPF drop is split in two, and the cascode bases sit on its
       middle node VCASC, which moves the stack's share from the cascode to
       the lower device.
     - Row vce_max_vccb: 1.33 V (tt), 1.31 V (slow) and 1.35 V (fast) with
       VCCB 0.3 V above VCC, in the spec run of section 5.
   * - SC-8
     - medium
     - The search for the Q=40 setting bracketed on the fixed grid alone. In
       2 of the 10 tt samples the grid stepped from a stable Q just under 40
       (39.96 and 39.59) straight into instability, so the qrange bench
       found no bracket and failed.
     - Every search first sweeps to the stability edge and refines it, and
       then seeks its bracket among all stable settings found.
     - tests/test_bench.py
       (``test_search_finds_a_target_past_the_last_stable_grid_step``). Both
       samples reach Q = 40 at a steering of 0.700 and
       0.650.


6. Review of the schematic landing
==================================

Two independent reviews read the schematic landing in their own copies of the
repository, one hunting faults of the measurement code (RM) and one faults of
the circuit (RC). They ran their own bench and ngspice runs on the netlist and
wrote a failing case for each finding. Their cases were taken into
tests/test_bench.py and tests/test_measure.py, and the circuit cases were run
again on the mended schematic with the benches named below. The findings are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RC-1
     - medium
     - The spiral model's series resistance had no temperature
       coefficient, so Rtot did not rise with the metal at 85 C. With one
       the sizing rule's crossing read 0.837 against 0.833.
     - The model takes bulk aluminium's 4.0e-3 per K (the kit gives none),
       and R_L grows from 3.6 to 3.9 um, V_RL from 0.51 to 0.55 V.
     - ``make sizing-rule``, steering of 0.785 for Q = 40 at slow, 85 C and
       R_L low on the schematic of that step (open again since DN-12), and
       test_spiral_metal_resistance_rises_with_temperature.
   * - RC-2
     - medium
     - I_E1 was a fixed half of I_Q plus 20 times ICTRL with no bound, so
       past ICTRL = 50 uA I_Q grew (3.00 mA at 100 uA), a quad junction
       went forward and idd passed 8 mA at 75 uA.
     - The tails are mirrored from two references that share the fixed
       100 uA tail of an hv-PMOS pair, which ICTRL steers. I_E1 can reach
       I_Q and never pass it.
     - tests/test_qfilter_sim.py sweeps ICTRL to 100 uA at tt and at the
       slow-cold crossing: the steering ends above 0.99 and never passes
       1, idd moves by less than 0.25 mA and stays under 8 mA, and the quad
       keeps 0.1 V of reverse bias.
   * - RC-3
     - medium
     - At power-up with ICTRL at the Q=40 setting the loop rang to 0.255 V
       for about 100 ns, because the ICTRL share of I_E1 settled before
       the IREF lines and Rm overshot its full-steering value.
     - Same fix as RC-2. Every current of the cell now scales with IREF,
       so Rm cannot pass R_L I_Q/(2 I_D) while the lines settle.
     - tests/test_qfilter_sim.py ramps the supplies, IREF and ICTRL over
       50 ns at the Q=40 setting of tt (31 uA): the loop stays under 10 mV
       from 60 to 250 ns.
   * - RC-4
     - low
     - At ICTRL = 0 the PMOS source gave 50.3 to 51.1 uA, so I_E2 exceeded
       I_E1 and Rm was slightly negative.
     - The PMOS pair splits one tail, so the zero point carries no
       systematic offset, only mismatch.
     - qrange bench at tt, slow and fast, and the tt samples.
   * - RC-5
     - low
     - Cx and alpha were taken from f0 at the Q=20 setting, where the
       amplifier's lag lowers f0, which put Cx at 59 fF and alpha at 0.365.
     - Both are taken at ICTRL = 0, where Rm = 0 (datasheet, section 3).
     - Datasheet sections 3 and 4 from the qrange run.
   * - RC-6
     - low
     - The datasheet put both VCE of the buffer stack under 1.36 V. At the
       slow-cold crossing with VCCB 0.3 V above VCC the cascode was at
       1.413 V.
     - The claim now names the corners it was run at, and the crossing
       figure is given.
     - op bench at slow-cold (ss, wcs, 3.0 V, -40 C) with VCCB offsets of
       -0.3, 0 and +0.3 V: 1.38 to 1.41 V DC and 1.45 V with the tone.
   * - RC-7
     - low
     - The buffer tail sits at its knee at the slow-cold crossing (BT at
       0.45 V), which takes 2.5 % of its current.
     - Kept. The mirror's gate line needs about 0.44 V at every output, and
       the buffer's tail current sets only its gain into the 50 ohm loads.
     - op bench at slow-cold: BT 0.453 V.
   * - RM-1
     - medium
     - The bench compared the filter's ports as a set, but the fixture
       connects them by position. With VCC and VCCB swapped the op bench
       passed with idd 0.13 mA.
     - The ports must come in the fixture's order.
     - test_hbt_nets_refuses_ports_out_of_the_fixture_order.
   * - RM-2
     - medium
     - vce_max counted only npn13G2 lines at the top of the filter. An HBT
       variant or one inside a pair cell was left out.
     - Subcircuits are opened, every npn13G2 variant is counted and an
       unknown model stops the bench.
     - test_hbt_nets_opens_subcircuits_and_hbt_variants,
       test_hbt_nets_refuses_an_unknown_model.
   * - RM-3
     - medium
     - A vccb_offset set in the header was overwritten by the driver's own
       0, since ngspice keeps the last .param.
     - The driver writes vccb_offset only where the header does not, and
       stops when signoff's environment and the header disagree.
     - test_vccb_offset_of_the_header_is_kept and the two tests after it.
   * - RM-4
     - medium
     - ``make sizing-rule`` printed the steering but judged nothing, so it
       passed at 0.9.
     - The study fails past 1/1.2.
     - test_sizing_rule_study_judges_the_steering (0.8325 passes, 0.8341
       and a missing figure fail).
   * - RM-5
     - low
     - An unstable or unmeasured midpoint in a bisection lost the Q reached.
     - Both raise SearchError with the nearest stable Q.
     - test_unstable_midpoint_keeps_the_q_reached,
       test_unmeasured_midpoint_keeps_the_q_reached.
   * - RM-6
     - low
     - unstable_ictrl_ua came from the coarse grid although a halving had
       found an unstable setting below it.
     - refine_edge returns its unstable midpoints too.
     - test_unstable_ictrl_is_the_least_setting_found_unstable.
   * - RM-7
     - low
     - The halving towards the edge ran even where the grid already held a
       stable Q of 100, which inflated q_max.
     - It runs nothing then. q_max is a stable Q of at least 100 near the
       edge, not a property of the design, and is quoted as such.
     - test_refine_edge_runs_nothing_where_the_stable_end_has_enough.
   * - RM-8
     - low
     - Stability is judged on the tallest peak of the sweep alone. A smaller
       mirrored pair elsewhere in the sweep would read as stable.
     - Open. The filter's data shows one pair in every run so far.
     - Listed miss: test_second_peak_from_a_mirrored_pair_is_not_stable
       (strict xfail).



7. Findings of the dynamic range step
=====================================

The twotone bench, the noise integration and the three circuit faults were
built on the schematic. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DN-1
     - high
     - On the schematic of the previous step dr_q20 was 33.0 dB at tt,
       30.4 dB at slow and 36.6 dB at fast, against 35 dB. The IM3 with
       the followers made linear fell from -40.1 to -51.4 dBc at the same
       input, so the followers, not the diodes, set the IM3.
     - L from 16.15 to 23.51 nH (7.5 turns), I_D down to 1.4 mA, I_F up to
       1.2 mA, alpha lower, the quad tails at 1.1 mA each (datasheet,
       section 4, with the attempts).
     - twotone bench at tt, slow and fast in ``signoff run``, and
       designs/qfilter/studies/im3_split.py.
   * - DN-2
     - medium
     - ngspice's integrated noise (plot noise2) reads low across a
       resonance: 1.110 mV against 1.370 mV from the density on the filter,
       and 0.2 dB low on a parallel RLC whose integral is known.
     - The bench writes the densities and integrates them itself.
     - test_parallel_rlc_noise_by_numerical_integral and
       test_parallel_rc_noise_by_hand in tests/test_twotone.py,
       test_twotone_bench_against_the_rlc_and_its_cubic_output in
       tests/test_bench.py.
   * - DN-3
     - medium
     - ngspice prints a control variable to six digits, so the noise sweep
       began a few kHz inside the band and the bench stopped at slow and
       fast. Band edges between sweep points were also dropped (120 of
       130 MHz in a test).
     - The band edges are rounded to six digits before the run, and the
       integration takes the density interpolated at an edge between points.
     - test_flat_density_with_band_edges_between_points.
   * - DN-4
     - medium
     - The loop AC deck probed the tails' degeneration for the steering, so a
       filter without those nodes could not be measured by any bench, the
       degeneration_shorted fault included.
     - The steering is read by a deck of its own (tails.sp) at the Q=40
       setting, by the qrange bench alone.
     - test_steering_is_read_at_the_q40_setting, and the
       degeneration_shorted fault run.
   * - DN-5
     - medium
     - The coarse AC sweep ended at 3.6 GHz. With the quad uncrossed the
       loop has Q near 1.3 and with the tuning capacitors halved f0 rises
       past 3.1 GHz, so the benches stopped with an error instead of a
       failing figure.
     - Coarse sweep from 1.2 to 4.6 GHz, below the spiral's two-section
       self resonance of 5.56 GHz. A qrange run whose range ends below
       Q = 40 prints q_min and q_max and leaves the figures that need the
       Q=40 setting missing.
     - quad_uncrossed fault run (q_max 1.43 at tt),
       test_qrange_below_q40_prints_its_range_and_leaves_the_rest_missing.
   * - DN-6
     - medium
     - With the tuning capacitors halved the loop reaches Q 13.8 at most at
       tt (f0 3.12 GHz there), so there is no Q=20 setting. The ac bench
       prints q_reached and exits 1, which signoff counts as a run with no
       value rather than a failing f0_q20.
     - Closed by RV-2. The ac and op benches print f0 at the nearest stable
       setting with its Q, and the setting rows hold that Q to 20.
     - RV-2.
   * - DN-7
     - medium
     - Twice the follower current through the VTOPF drop lowered VCASC and
       VTOPF by 0.12 V, which put the follower collector near its base and
       the buffer cascode at 1.46 V with VCCB 0.3 V above VCC.
     - XRTOPF and XRTOPF2 widened from 4 to 6 um, which keeps the 0.47 V
       drop at I_F = 1.2 mA.
     - op bench, vce_max_vccb row.
   * - DN-8
     - low
     - The level search closed a bracket from the two runs nearest the
       target even when both lay below it. At fast, IM3 dips between 20 and
       27 mV, and five runs missed the window. With a flat IM3 it ran one
       level four times.
     - A bracket is closed between its tightest ends, and the later of two
       equally near runs leads.
     - test_a_bracket_is_closed_between_its_tightest_ends and the tests
       after it, test_flat_im3_fails_after_exactly_5_runs.
   * - DN-9
     - low
     - intermodulation() passed a NaN sideband through, as NaN or as the
       other sideband's figure.
     - Every amplitude must be finite.
     - test_nan_sideband_is_refused.
   * - DN-10
     - low
     - The transient's step shifts the loop's resonance by about 0.1 %,
       which moves IM3 by 0.08 dB and the tone by 0.6 % on the RLC stand-in.
     - Kept. A run with a four times finer step gave -39.92 dBc against
       -40.00 dBc, and the hand figure is -39.92 dBc.
     - test_twotone_bench_against_the_rlc_and_its_cubic_output, with
       0.15 dB for IM3.
   * - DN-12
     - high
     - The dynamic range and the sizing rule pull alpha, I_D and V_RL in
       opposite directions. The chosen design reaches Q = 40 at every
       corner, but with a steering of 0.848 at slow, and at the crossing of
       the sizing rule (ss, res bcs, cap wcs, hbt wcs, 3.0 V, 85 C) only
       Q = 34.6. Every variant that met the rule at the crossing left DR at
       slow at 32.3 to 32.6 dB.
     - Open. dr_q20 is a row of the specification and the rule is the
       plan's margin, so dr_q20 was kept.
     - ``make sizing-rule`` (fails), datasheet sections 3 and 4. Listed on
       signoff/pending under unbuilt:study:crossings.
   * - DN-11
     - low
     - The spiral model's figures took Q at LA on one pi section (3.79) at
       the 7.5-turn point, where the SPICE model takes two (4.81).
     - Q is taken on the model's own network.
     - test_planned_quality_is_that_of_the_simulated_network.
   * - DN-13
     - low
     - With the degeneration shorted, IM3 at fast is flat from 20 to 30 mV
       per tone and convex above, and the level search ended at
       -40.86 dBc after its five runs. The clean filter at fast lands on its
       fifth run.
     - Closed by RV-4. The search climbs to the lowest crossing and
       interpolates within a bracket of 2 dB.
     - test_flat_then_convex_im3_lands in tests/test_twotone.py, from 12
       and from 20 mV, and the degeneration_shorted fault run (RV-4).


8. Review of the schematic landings
===================================

One review read the landings of the spiral, the filter schematic and the
dynamic range benches and reproduced the benches' figures by runs of its own.
A review of the plan's changes found three faults that land here too (PR-3,
PR-4 and PR-5 of the plan's review), and each is named beside the finding it
joins. The figures of the last column come from ``make signoff`` on the
schematic of this step (datasheet, section 5) unless the row names another
run. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV-1, PR-5
     - serious
     - Only the DC operating point was judged against the 1.5 V VCE limit.
       At slow with VCCB 0.3 V above VCC, the Q=20 setting and the twotone
       landing level (two tones of 18.24 mV), the buffer's lower device
       XQBI1/2 peaked at 1.542 V against 1.394 V at DC. The first run of the
       new row gave 1.521 to 1.525 V at tt. One fixed level above every
       corner's landing would have stood 4.8 dB above slow's.
     - Row vce_max_signal (twotone.vce_signal_max, at most 1.5 V) takes the
       largest instantaneous VCE of any HBT over a two-tone record at the
       corner's own interpolated landing level, with VCCB 0.3 V below, at
       and above VCC. The VTOPF drop is split 131 to 65 ohm instead of 98
       to 98 (XRTOPF 4.5 um, XRTOPF2 9 um wide), which lowers VCASC by
       about 0.08 V. A split of 147 to 49 ohm, 0.12 V lower, left the
       cascode at 1.485 V at fast with VCCB 0.3 V above VCC, so the stack
       was balanced between the two devices.
     - Row vce_max_signal: 1.447 V (tt), 1.454 V (slow) and 1.448 V (fast),
       against 1.521 to 1.525 V at tt before the split moved.
       test_twotone_bench_against_the_rlc_and_its_cubic_output holds the
       figure to a stand-in whose VCE is 2.25 V plus OUTP, OUTP worked from
       the tones' loop currents through the cubic. At the slow-cold
       crossing the cascode still reaches 1.501 V (datasheet, section 6),
       listed under unbuilt:study:crossings.
   * - RV-2, PR-4
     - serious
     - With C1 and C2 halved the loop reaches Q 11 to 16 at most, the ac
       bench found no Q=20 setting and exited 1, and signoff counted the
       crash as no catch (DN-6).
     - Where the search finds no bracket, the ac and op benches print their
       figures at the stable setting whose Q is nearest 20, with that Q as
       ac.q or op.q, and exit 0. Rows f0_q20_setting (ac.q, 10 samples) and
       f0_q20_setting_corners (op.q, every corner) hold that Q within 2 % of
       20, so no figure taken at another setting passes on its own. The
       fault now names spec:f0_q20_corners, and quad_uncrossed
       spec:q_max_corners, 6 runs where the sampled rows took 20.
     - faults:tuning_cap_halved is caught by spec:f0_q20_corners: f0 3.10,
       2.95 and 3.24 GHz at Q 13.8, 12.0 and 15.1 (tt, slow, fast), and
       quad_uncrossed by spec:q_max_corners (q_max 1.33 to 1.62). Tests in
       tests/test_bench.py: a loop that brackets Q = 20, loops that stay
       under it and above it (ac exits 0 with the nearest setting's f0 and
       Q), the op bench at the nearest setting, the twotone and ring benches
       refusing it, and the setting rows at Q 19.59, 19.61, 20.39 and 20.41.
   * - RV-3
     - serious
     - At the landing the tone gain sits 0.10 to 0.29 dB above the AC gain
       and the IM3 slope reaches 3.1 dB per dB, so the loop's negative
       resistance grows with amplitude. The ring bench burst only 2 mV, so
       a setting stable for small signals could hold an oscillation after a
       large input.
     - The ring bench bursts at the Q=40 setting with 2 mV, with the
       twotone landing level found by the same level search at the Q=20
       setting, and with 10 dB more. ratio_q40 is the worst ratio of the
       three.
     - ring.ratio_q40 is 0.045 (tt), 0.047 (slow) and 0.046 (fast), the
       worst of bursts of 2 mV, the landing level and 10 dB above (76, 58
       and 100 mV). No burst latched. test_worst_ratio_in_both_orders, and
       test_ring_bench_against_the_series_rlc, where every burst of the
       linear stand-in loop decays as exp(-40 pi/Q).
   * - RV-4, PR-3
     - medium
     - The level search stopped anywhere within -40 +- 0.5 dBc, which moved
       DR by about +-0.2 dB, needed all five runs at fast, and ended at
       -40.86 dBc on the degeneration fault at fast (DN-13). IM3 need not
       rise steadily, so a search closing on the runs nearest the target
       could land on a later crossing.
     - The search climbs from 12 mV per tone, under every corner's landing,
       to the lowest crossing of -40 dBc in order of level. It ends once
       two runs no more than 2 dB apart bracket the crossing, and DR, the
       level and the tone gains are interpolated in dB to exactly -40.0 dBc
       between them. A bracket within 4 dB is split where either outcome
       closes it. The bench fails only when six runs find no such bracket.
     - tests/test_twotone.py: straight IM3 of slopes 1.7 to 3.5 landing
       exactly, a cubic at its worked level within 0.05 dB (twice the cubic
       3 dB lower), an IM3 with a dip landing on its lowest crossing, the
       flat-then-convex IM3 of DN-13, no crossing at all (fails after six
       runs), a bracket of 2.00 dB taken and one of 2.01 dB refused.
       On the filter the search takes 3, 3 and 5 runs at tt, slow and fast
       and DR is 38.62, 35.81 and 41.72 dB. The degeneration fault at fast
       now lands in 5 runs.
   * - RV-5
     - low
     - Stale figures: the buffer VCE in datasheet sections 2 and 5, the
       sweep edge of DR-4, the spiral's self resonance in DR-8, the sizing
       rule's means in SR-2, and qfilter:spec:dr_q20 twice on
       signoff/pending.
     - Each is mended, and the datasheet names the run of every changed
       figure.
     - This document, doc/datasheet.rst and signoff/pending, read again
       after the run of this step.
   * - RV-6
     - watch
     - At slow the quad's base-collector junction sits only 28 mV reversed
       at DC (PP 2.173 V, CA 2.202 V) and goes about 0.13 V forward at the
       landing swing.
     - Printed as figures with no row: op.quad_vcb_min at DC and
       twotone.quad_vcb_signal_min under the landing tones, recorded in the
       datasheet so that the layout's IR drops show in them.
     - op.quad_vcb_min 0.127 V (tt), 0.032 V (slow), 0.230 V (fast);
       twotone.quad_vcb_signal_min -0.097, -0.168 and -0.019 V (datasheet,
       section 5). Hand figures of both in test_op_bench_against_hand_figures
       and test_twotone_bench_against_the_rlc_and_its_cubic_output.
   * - RV-7
     - serious
     - In sample 5 of a 40-sample draw at tt with seed 20261220
       (612200005), ngspice found no operating point at ICTRL 4 uA ("trouble
       with xdut.xdp", every node NaN) after 0 uA had converged, and both
       the ac and qrange benches failed.
     - The circuit has one state. A single ngspice run sweeping ICTRL from
       0 to 10 uA and back converges at every step and both ways agree
       within 0.3 uV, a power-up ramp settles on the same point, and a
       nodeset from 0 uA converges at once. From nothing, the VBIC
       self-heating received a NaN temperature at scattered settings (3.8,
       3.9, 4, 50, 55, 60, 62, 78 and 80 uA) and no stepping recovered.
       Every run now starts its operating point from a .nodeset of the
       solved setting nearest its own (loop_ac writes it with wrnodev). The
       figures at tt moved by at most 4e-7 in f0 and 4.3e-5 in Q, within
       Newton's stopping tolerance. The first setting of a bench still
       starts from nothing.
     - test_mismatch_sample_solves_4ua_from_the_0ua_setting in
       tests/test_qfilter_sim.py, on the sample with the netlist and spiral
       model of the review kept in tests/cases/bench/rv7 (it first checks
       that the start from nothing still fails there), and the nodeset
       tests of tests/test_bench.py. The draw of 40 samples with seed
       20261220 (``signoff sim signoff/qfilter.toml ac qrange --corner tt
       --samples 40 --seed 20261220``) passes in every sample on the
       schematic of this step: f0 2.410 to 2.425 GHz, q_max at least 106,
       steer_q40 0.775 to 0.862.

The repair raised the finding below at the slow-cold crossing (ss MOS, wcs
resistors, capacitors and HBTs, 3.0 V, -40 C), which no corner of the
specification holds. It was run with the op and twotone benches and with
study netlists derived from the schematic, which are not kept in the
repository.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Failing case
     - Action
     - Status
   * - CR-1
     - high
     - At the slow-cold crossing DR is 28.8 dB (7.9 mV per tone), against
       35.8 dB at slow and 41.7 dB at fast, and the buffer cascode takes
       1.498 V at DC and 1.501 V under the landing tones with VCCB 0.3 V
       above VCC. Temperature is the cause: DR is 29.2 dB at (ss, wcs,
       3.3 V, -40 C) and 33.1 dB at (tt, 3.0 V, -40 C). The gain cell is
       linear only while the diodes and the quad pairs carry the same drop
       r_e I over VT. With two emitters each, 2 r_e I is about 2.7 VT in the
       diodes, 1.8 VT in the pair on I_E1 and 0.4 VT in the pair on I_E2 at
       the crossing, and r_e/VT grows at cold, so the pairs' cubic terms no
       longer cancel. With r_e of the diodes and quad scaled to 1 % DR rose
       to 36.1 dB. An ideal buffer tail (29.5 dB), linear followers (IM3
       -32.4 against -32.8 dBc) and the waveforms (no node clips, the quad
       VCB stays at 0.07 V or more) ruled out the other suspects.
     - Candidate, not adopted: diodes of 4 emitters, the pair on I_E1 of 3
       and the pair on I_E2 of 1, XRTOPF 4.9 um and XRTOPF2 7.7 um wide,
       and 1 kohm (rppd 2 x 7.5 um) between BC1 and BC2, which keeps the
       off side of the cascode conducting. On one run each it gave DR 37.2
       dB at the crossing, 38.7 dB at tt, 36.7 dB at slow and 40.5 dB at
       fast, idd 7.75 to 7.89 mA, and VCE under the tones of 1.48 V at the
       crossing and 1.39 to 1.41 V at the corners. The ring, ac, mismatch,
       sizing-rule and fault runs were not made on it, and with the
       bridging resistor written earlier in the netlist the first
       operating point at fast failed, the start from nothing of RV-7.
       Alternatives tried: every diode and quad device of 4 emitters (38.6
       dB at the crossing, 35.4 dB at slow, slope 1.57), of 3 (32.7 dB),
       the pair on I_E2 alone of 1 emitter (38.7 dB at the crossing, 35.3
       dB at slow and 37.5 dB at tt), and a larger buffer tail, which does
       not lower the cascode's peak.
     - Open, on signoff/pending under unbuilt:study:crossings. The shield
       step re-centres the filter and moves Q0, the steering and the IM3,
       so the emitter split is sized again there and checked at every
       crossing.


9. Findings of the primitives step
==================================

MirrorArray, CapArray and ResistorPair were drawn, signed off with ``signoff
run signoff/qfilter.toml --only drc,lvs,pex,lef`` and characterised with
``make characterise`` (Primitives, sections 4 to 6). The findings are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - PM-1
     - medium
     - With its S bar 2 um wide the mirror_array's extracted ratios were up
       to 0.53 % high, because the whole 5.3 mA of the cell flows along the
       bar and the common centroid cancels only a linear drop.
     - S bar 8 um wide, and the cell extracted with wire resistance
       (parasitics = "rc"), which leaves 0.12 % at worst.
     - extracted_worst_pct in designs/primitives/mirror_array.txt and
       the pex of mirror_array in ``signoff run``.
   * - PM-2
     - medium
     - The planned mirror_array is 625.9 um long, while the floorplan's
       core column is 150 to 250 um wide, so the filter cannot place the
       core sinks as one row.
     - Open for the filter layout step: the sinks are split into arrays
       of their own (each with a reference share) or the primitive gains
       rows, with the ratio and Monte Carlo figures run again.
     - Open, carried by unbuilt:cell:qfilter.
   * - PM-3
     - medium
     - The schematic ties X to the MIM bottom plates (XC2P INP XP puts XP
       on MINUS), while the floorplan puts the top plates on the X side.
       The extracted cap_array gives 29.6 to 36.9 fF from each bottom plate
       to other nets against 14.3 to 16.8 fF from each top plate, which
       would add to Cx and lower f0 and alpha.
     - Open for the filter layout step: C1 and C2 are turned so that X is
       on their top plates, in the schematic and the drawing alike.
     - designs/primitives/cap_array_extracted.txt; open, carried by
       unbuilt:cell:qfilter.
   * - PM-4
     - low
     - The kit's rppd mismatch card draws its numbers of standard deviations
       as gauss(1, 1), whose mean is one, so in a mismatch run every rppd
       moves one sigma high together: 0.48 % for a 1 by 3.9 um segment,
       with 0.60 % seen over the 20 samples. A ratio of equal resistors is
       unaffected, but the sampled runs of the filter carry R_L, V_RL and
       the degeneration that much high.
     - The kit's card is not the project's to change. The figure is
       stated in Primitives, section 6.6, and the mirror's and resistors'
       estimates are ratios.
     - mismatch_mean_shift_pct and drawn_shift_pct in
       designs/primitives/resistor_pair.txt.
   * - PM-5
     - low
     - The r3_cmc card adds its own xw of 6 nm to the width that the rppd
       subcircuit has already widened by 6 nm, so a hand figure with
       w + 6 nm is 0.6 % high at w = 1 um.
     - The hand figure uses w + 12 nm, and the rc head term rzspec/w per
       end as the model's set-up code applies it.
     - the hand check in tests/test_resistor_pair_sim.py.
   * - PM-6
     - low
     - The sg13_hv_nmos card draws w and l once per instance, unscaled by
       m, so the schematic's multiplied sinks (m = 28) share one length
       draw among their units. The cap_cmim card has one random term per
       device and no gradient or edge term, so no Monte Carlo here can show
       what a common centroid or a dummy ring does.
     - The primitives' SPICE views write one instance per unit, which LVS
       merges. The limits of the Monte Carlo are stated in Primitives,
       sections 4.6 and 5.6.
     - the Monte Carlo figures of designs/primitives/mirror_array.txt and
       cap_array.txt against their Pelgrom estimates.
   * - PM-7
     - low
     - Kit.rule reads every SI suffix as a length in um, so a capacitance
       limit such as cmim_maxC ("8p") read as 8e-6.
     - Kit.quantity reads technology parameters in SI units, and CapArray
       takes its capacitance limits from it.
     - test_kit_quantities_and_the_unit_capacitance and test_si_numbers in
       tests/test_cap_array.py.


10. Review of the analysis, primitives and repair landings
==========================================================

One review read the landings of the paper's analysis, the three primitives
and the schematic repairs, and ran them on a clean clone with an empty HOME.
It held the analysis code against decks written outside the project and drew
further primitive sizes at random. Its findings are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RW-1
     - serious
     - In sample 612210008 of a 40-sample draw at tt with seed 20261221
       (``signoff sim signoff/qfilter.toml ac qrange --corner tt --samples
       40 --seed 20261221``) the first setting, ICTRL 0 uA, found no
       operating point ("Transient op failed, timestep too small", the
       VBIC temperature function given NaN, every node NaN), so both
       benches lost the sample. The nodeset of RV-7 had no solved setting
       to start from, and gmin, source and transient stepping all failed.
     - Every bench's first setting starts from the end of a DC sweep of
       VCC from 0 V to the corner's supply in 64 steps (start.sp), each
       step starting from the one before, and that end point is the
       nodeset of the first real run. At ICTRL 0 uA the point reached
       from the ramp equals the one solved from nothing at tt, slow and
       fast: every electrical node within 10 uV, the printed resolution
       of wrnodev, the self-heating nodes within 4.5 mK of about 15.7 K,
       and f0 and Q of the loop within 1.2e-7 and 7.2e-7. The ramp takes
       under a second.
     - test_mismatch_sample_solves_its_first_setting_from_the_supply_ramp
       in tests/test_qfilter_sim.py, on the sample with the netlist and
       spiral model of this review kept in tests/cases/bench/rw1 (it first
       checks that the start from nothing still fails there);
       test_supply_ramp_reaches_the_point_solved_from_nothing (tt);
       test_first_setting_starts_from_the_supply_ramp and
       test_a_ramp_that_leaves_no_solution_fails in tests/test_bench.py.
       The draw with seed 20261221 now runs in all 40 samples: sample
       612210008 gives f0 2.41442 GHz, Q 20.0025, q_max 109.9 and
       steer_q40 0.776, and the other 39 samples give the same figures
       as before the change, apart from q_min of one sample, which moved
       by 6.6e-6 of its value. Over the draw f0 is 2.412 to 2.423 GHz,
       q_max at least 106 and steer_q40 0.749 to 0.869. The draw of RV-7
       (seed 20261220) runs in all 40 samples too, with f0 2.410 to
       2.425 GHz and steer_q40 0.775 to 0.862 as recorded there.
   * - RW-2
     - medium
     - MirrorArray drew one row of any length. w=9.9 l=6.33 ng=33
       ratios=(56, 10, 41) dummies=0 degeneration=44.515 gave a row
       23 793 um long, which passed drc and lef, while Magic's lvs ran 30
       processor minutes on its 15.6 MB GDS without ending.
     - The cell, ring included, may be at most 1000 um long, the width of
       the filter block in the floorplan, measured on the same plan that
       is drawn. The refusal names ratios, dummies, ng and l, which set
       the length. The three signed-off cells stay inside (mirror_array
       625.9 um, mirror_array_most 773.0 um). The core column of the
       floorplan (150 to 250 um) stays the open question of PM-2.
     - test_row_just_inside_the_limit_is_accepted (exactly 1000.000 um),
       test_row_past_the_limit_is_refused (one 5 nm step of l past two
       accepted cases, the drawn 23 793 um case and a 46 711 um one) and
       test_signed_off_cells_are_within_the_row_limit in
       tests/test_mirror_array.py.
   * - RW-3
     - medium
     - Bad input reached a crash. MirrorArray took ratios as a list and
       CapArray its capacitor pairs as lists, and hashing either raised
       "TypeError: unhashable type: 'list'" (GuardRing's box the same).
       A wrong type was refused with "(a design limit)" added to the
       message, which was not its reason. Several refusals had no test,
       and a garbled extracted netlist reached ngspice, which read a
       garbled value as a model name and passed (535.989 ohm), and a cap
       netlist with a unit missing gave -22 % with no error.
     - A list given for a sequence field (ratios, capacitors, box) is
       stored as a tuple, so the instance stays hashable and equal to the
       tuple form, while a dict, set or string is still refused. Only an
       out-of-range count names a design limit. The characterisations
       read every line of an extracted subcircuit before ngspice does and
       stop at a missing .subckt or .ends, a line cut short, a device
       other than R, C or X, or a value that is not a SPICE number.
     - In tests/test_mirror_array.py: a mirror of 129 units, w=0.295 at
       ng=1, dummies=True, a ratio as a string or None, degeneration 0,
       test_wrong_types_are_not_called_design_limits and
       test_ratios_given_as_a_list_are_kept_as_a_tuple. In
       tests/test_cap_array.py: capacitors as a dict and as lists, columns
       as a string, test_capacitors_given_as_lists_are_kept_as_tuples. In
       tests/test_resistor_pair.py: segments as a string, dummies=True,
       order None, test_one_segment_takes_one_letter_of_each (order "AA").
       test_box_given_as_a_list_is_kept_as_a_tuple in
       tests/test_guard_ring.py. test_garbled_extracted_lines_fail in
       tests/test_characterise_common.py, test_garbled_extracted_netlist_fails
       in tests/test_cap_array_sim.py and
       test_garbled_or_missing_extracted_netlist_is_refused in
       tests/test_resistor_pair_sim.py.
   * - RW-4
     - medium
     - Figures were printed that nothing held: the wiring share of the
       extracted cap_array (C1P +2.97 %) had no limit, the resistor_pair's
       extracted run was printed only, and ``make characterise`` neither
       extracted nor characterised resistor_pair.
     - The extracted cap_array's capacitances are held within 4 % of the
       hand figures (its wiring adds 2.5 to 3.0 %, one unit moves a
       capacitor by 16.7 % or more), and the extracted resistor_pair's
       resistances within 2 % (its contacts and tracks add 1.4 to 1.5 %,
       one segment moves a resistor by a third or more). resistor_pair is
       now extracted with wire resistance (parasitics = "rc") and ``make
       characterise`` writes designs/primitives/resistor_pair_extracted.txt
       (R_A 543.421 ohm, R_B 543.891 ohm). ``make test`` extracts first,
       so the tests rerun every extracted figure, the mirror's included.
       Primitives, sections 5.5 and 6.5, say what each hand check can
       find: the capacitor and rppd hand figures use the kit's own card
       equations, so they confirm the unit count and drawn sizes of the
       SPICE view and not the model, and the committed figure files
       compared with a rerun show that a run is reproducible.
     - test_wiring_check_just_inside_and_just_past_its_tolerance and
       test_extracted_rerun_equals_the_committed_figures in
       tests/test_cap_array_sim.py and tests/test_resistor_pair_sim.py,
       test_wiring_check_refuses_a_factor_of_two_and_a_unit_lost_or_added,
       test_wiring_check_refuses_a_factor_of_two_and_a_segment_lost_or_added,
       and test_rerun_with_the_same_seeds_equals_the_committed_figures in
       tests/test_mirror_array_sim.py, now with its extracted rows.
   * - RW-5
     - medium
     - At the landing level, interpolated to -40 dBc, the Volterra step
       of relation (18) was 0.83 to 0.99 dB off a two-tone deck of Fig. 2
       with a transresistance Rm (i + a3 i^3), high for a compressing
       cubic and low for an expanding one, against a stated 0.5 dB that
       held only 10 dB under the landing. The project's own cases at
       Q 20.1 and 35.3 with c_m = -+2e7 V/A^3 gave +0.82, -0.79, +0.90 and
       -0.89 dB there, and DR of (17) from the landing current of (18) was
       0.18 to 0.22 dB off. Writing them showed the two-tone deck itself
       1 dB high at -51 dBc and 0.25 dB high at -39 dBc, at 8 steps a
       sample.
     - The carried form (18c) takes the loop at the tones' own current.
       The tones see the cubic's change (9/4) d I^2, and each sideband
       twice that, 3 d I^2 from the term's slope and (3/2) d I^2 through
       the other sideband. A harmonic-balance step from the input level
       keeps the same fifth-order products. Both agree with the deck
       within 0.05 dB at the landing of the four cases, and DR from the
       landing current of (18c) within 0.03 dB. The deck runs at 16 steps
       a sample (within 0.02 dB of 32 from -80 to -39 dBc) and records the
       loop current. Analysis, section 8.1, gives the level up to which
       each form holds 0.5 dB: -45.2 dBc for the Volterra step, -38.7 dBc
       for the closed form at the carried current, and every level swept
       (to -24 dBc) for (18c). The prediction of section 9 still takes the
       Volterra step, and how far that moves the filter's IM3 was not
       worked out.
     - test_bench_landing_agrees_with_relation_18 (four landing searches,
       24 checks) with the four Volterra rows at the landing kept as
       listed misses (strict xfail, each with its figure), and
       test_bench_record_meets_the_harmonic_balance_under_the_landing, in
       tests/test_analysis.py. The listed miss of the expanding output
       term (-0.67 dB) now passes at -0.49 dB because of the deck's step
       and the carried current, not the new form. ``python3 -m
       otter_tank.analysis.landing build/analysis/landing``, the second
       step of ``make analysis``, runs the sweep.
   * - RW-6
     - low
     - numpy was imported by eleven modules of src and designs, but
       pyproject.toml did not declare it and ``make install`` installed
       only pytest, so it resolved from the EDA tools' site-packages of
       the machine image.
     - pyproject.toml declares numpy and klayout, and ``make install``
       hands every declared package and the test runner to pip, which
       installs those that are missing.
     - test_every_third_party_import_is_declared in
       tests/test_packages.py, which reads every import of the
       repository's Python files.



11. Findings of the octagonal spiral step
=========================================

The tank spiral became the kit's symmetric octagonal inductor2, placed as
the SG13_dev PCell (Primitives, section 3; Spiral model). The four spiral
cells were signed off with ``signoff run signoff/qfilter.toml --only drc``,
``--only lvs`` and ``--only lef`` (each cell drc clean, lvs matched by the
kit's KLayout deck, LEF passed), and the filter schematic was run again with
``signoff run signoff/qfilter.toml --only spec`` at commit de8ae3b. The
findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 7 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - OS-1
     - high
     - The square spiral could never pass lvs (SP-3), and neither could
       the filter's top cell that holds two of them.
     - Spiral places the kit's inductor2 PCell (w, s, d, turns) with its
       own TopMetal1 feed lines and ptap ring. The SPICE view carries w,
       s, d and nr_r as the kit's deck reads the drawing
       (w=8u s=2.097u d=147.028u nr_r=9 for the filter's cell), so lvs
       compares all four. The 'tool:' row qfilter:lvs:spiral* is removed.
     - lvs of spiral, spiral_least, spiral_most and spiral_wide in
       ``signoff run``; test_spice_instance_carries_the_sizes_the_deck_reads in
       tests/test_spiral.py.
   * - OS-2
     - medium
     - The PCell raises a d under its least value without a word, and its
       label keeps the value asked for. For 9 turns, w = 8 um and
       s = 2.1 um the least d is 123.966 um, which is off the PCell's own
       0.01 um grid of d.
     - The primitive draws the PCell alone on construction and refuses a
       d whose drawn inner opening differs from it, naming the least d.
       An outline over GFil.i (400 um) is refused as well, since every
       nofill layer covers it.
     - tests/test_spiral.py, d = 123.96 um refused and 123.97 um
       accepted, d = 142.01 um for 10 turns (outline over 400 um)
       refused and spiral_most drawn at exactly 400 um.
   * - OS-3
     - medium
     - The PCell draws the gap as s plus 10 nm on the side flats, s on the
       bottom flats and s plus 20 nm on the top flats, and the deck reads
       s as the least projected space, 2.097 um, found on the 45 degree
       sides. The outer size worked from the PCell's s is therefore
       0.16 um off the drawn one.
     - The instance adds din, the drawn inner opening, to the deck's four
       values. The outer size is d + 2 nr_r w + 2 (nr_r - 1) s with the
       deck's s and d, exactly the drawn 324.58 um, and the gap on the
       flats follows from outer and din. The model and
       ``make layout-check`` take these drawn figures.
     - tests/test_layout_check.py, each figure one grid step inside and
       past its limit, and ``make layout-check`` on every cell.
   * - OS-4
     - low
     - The SPICE view first wrote the deck's figures to four significant
       digits, so a drawn space of 10.097 um came out as 10.1 um and the
       outer size worked from it drifted by 0.003 um per gap.
     - Lengths are written to 0.1 nm.
     - test_spice_instance_keeps_every_digit_of_a_wide_space in
       tests/test_spiral.py.
   * - OS-5
     - low
     - The width range reaches 30 um (Slt.c), but above w = 26.66 um even
       two turns at the PCell's least d give an outline over 400 um.
     - The range is kept, GFil.i refuses the rest, and spiral_wide is
       drawn at w = 26 um (Primitives, section 3).
     - tests/test_spiral.py, w = 26.66 um at its least d accepted and
       26.68 um refused.
   * - OS-6
     - medium
     - Lumping every TopMetal1 to TopMetal2 overlap of the octagon
       (1536 um2 for 9 turns) between LA and LB gave Cs = 19.9 fF, about
       three times too much, because no overlap carries the whole LA to LB
       voltage. It put the reduced loop of Analysis, section 9, outside
       its 3 % limit on Q.
     - Each overlap is weighted by the square of its share of the voltage,
       taken as falling evenly along the half turns, which gives Cs =
       6.27 fF (Spiral model, section 4).
     - test_crossing_capacitance_by_hand in tests/test_spiral_model.py.
   * - OS-7
     - low
     - The Greenhouse sum over the drawn segments lies 3.0 % under the
       current sheet value for the filter's spiral, 2.5 % for spiral_most
       and 4.0 % for spiral_wide, but 18.5 % under it for spiral_least
       (2 turns, 38 um across).
     - The current sheet value of so small a spiral is not relied on
       (Spiral model, section 2). No signed-off block uses such a spiral.
     - test_greenhouse_agrees_with_current_sheet, and
       test_greenhouse_agrees_with_current_sheet_at_the_other_cells with
       spiral_least a listed miss.
   * - OS-8
     - low
     - Loaded in two test processes at once, the kit's PCell library
       raced on fixed file names in the temporary folder and called
       sys.exit.
     - octagon.library() loads it from a temporary folder of its own.
     - The spiral tests, run in parallel processes six times.
   * - OS-9
     - high
     - On the octagon with C2 unchanged (7.2 um), f0 at the Q=20 setting
       moved from 2.418 to 2.424 GHz at tt, but the twotone bench refused
       the fast corner: the IM3 across its landing bracket rose 1.48 dB
       per dB, outside 2 to 3.5. At fast the worse sideband changes from
       the lower to the upper one near the landing, and there the
       filter's input and output cubic terms nearly cancel, so the IM3
       curve has a flat part close to -40 dBc.
     - C2 was swept at fast with ``signoff sim signoff/qfilter.toml op
       twotone --corner fast``: 7.05, 7.1, 7.125, 7.15 and 7.175 um gave
       slopes of 3.03, 2.49, 2.60, 2.88 and 3.40, and 7.2, 7.25 and 7.3 um
       gave 1.48, 1.89 and 1.96. C2 is 7.125 um, between two passing
       sizes, with f0 2.435 GHz at tt (+0.71 % of 2.418 GHz). The slope
       does not follow C2 smoothly, because the bracket lands on either
       side of the flat part, so the fast corner's landing stays close to
       the bench's limit. The shield step moves the same cancellation and
       must rerun this sweep.
     - dr_q20 and vce_max_signal at fast in ``signoff run`` (slope 2.60,
       DR 41.77 dB); open for the shield step.
   * - OS-10
     - low
     - On the octagon the fault degeneration_shorted, an expected miss
       (DR-6), raises DR to 39.4 dB at tt and 36.7 dB at slow, and at fast
       the twotone bench finds no bracket of -40 dBc in its six runs,
       because IM3 stays near -40.5 dBc from 25 to 32 mV per tone. The
       fault tuning_cap_halved no longer applied, since C2 is 7.125 um.
     - The expected-miss row gives the new figures. The halved-capacitor
       patch draws C2 at 3.56 um, just under half of 7.125 um on the 5 nm
       grid.
     - the faults group of ``signoff run``; the expected-miss row
       qfilter:faults:degeneration_shorted.
   * - OS-11
     - medium
     - The documents had Q reach 40 at every crossing and cap_array fit
       C2, and omitted Q rising at a held ICTRL as the chip cools.
     - README, datasheet and Primitives section 5.5.1 corrected.
     - pending rows unbuilt:study:crossings and unbuilt:cell:qfilter.

The plan review of the octagonal spiral (architecture plan, review of the
octagonal spiral) raised OC-1 to OC-5. None is closed by this step, and
each is carried by the step named below.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - ID
     - Subject
     - Step that covers it
   * - OC-1
     - quad pairs of the cold-crossing candidate kept equal, qrange on
       every candidate
     - step 9, the crossings study (issue 26)
   * - OC-2
     - the shielded spiral's extracted capacitance against Magic's
     - step 8a, the shield's pex run and its own check (issue 24)
   * - OC-3
     - end capacitance within 2 % of the model's end shares, impedance
       within 1 % below half the resonance
     - step 7, the extractor's spiral test (issue 16), redone in step 8a
   * - OC-4
     - CI time on two cores under 45 minutes before the layout
     - every step; this step's time stands in its closing note
   * - OC-5
     - the largest supply current over the control range
     - step 8b, the re-centring on the shield (issue 25)
