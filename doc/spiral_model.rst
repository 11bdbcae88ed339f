..
   ======================================================================
   spiral_model.rst
   Closed-form model of the TopMetal2 square spiral
   ======================================================================

============
Spiral model
============

The tank inductor of the qfilter block is a square spiral on TopMetal2 whose
inner end leaves on a TopMetal1 underpass. Its model is a pi network of closed
form elements, written as the SPICE subcircuit ``inductor2`` with pins LA, LB
and SUB in the order of the kit's inductor symbol. The inductance follows the
current sheet expression, the series resistance the kit's sheet resistances
with a skin effect correction, and the shunt branches the oxide and substrate
elements of Yue and Wong. Every kit value is read from the kit's layer table
and TopVia2 rules when the model is generated. The planned spiral has 7.5
turns, 8 um width, 2.1 um spacing, 330 um outer size and 20 um feed lines.
It replaced a spiral of 5.5 turns at the same width, spacing, outer size and
feeds, to raise L for the filter's dynamic range.


1. Geometry
===========

The conductor path is given by its centreline, from terminal LA to terminal
LB, and the layout is drawn from the same path. The origin is the centre of
the outer square, whose outer edge is ``outer`` across. With a0 = outer - w and
pitch p = w + s, the outer turn starts at (-a0/2, -a0/2) and runs +x, +y, -x,
-y, each later segment stepping inwards. Segment 0 is a0 long and segment
k >= 1 is a0 - floor((k - 1)/2) p long, and there are 4 n segments for n turns
in steps of a quarter turn.

The pieces of the path are listed below in the order of the current.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Piece
     - Layer
     - Course
   * - LA feed
     - TopMetal2
     - from y = -outer/2 - feed to the start corner (-a0/2, -a0/2), drawn from
       the corner in -y
   * - windings
     - TopMetal2
     - 4 n segments as above
   * - underpass
     - TopMetal1
     - from the inner end onward in the direction of the last segment, across
       the windings of that side, to a landing one spacing clear of the outer
       edge, whose centre is s + w/2 beyond it
   * - LB feed
     - TopMetal2
     - onward in the same direction to ``feed`` beyond the outer edge

The inner end lies a0/2 - floor(n) p from the centre along the last direction,
so the underpass crosses floor(n) windings and is s + w + floor(n) p long.
The windings add up to 4 n a0 - p floor((4 n - 2)^2/4), the LA feed is
feed + w/2 and the LB feed feed - s - w/2 long. The inner opening counts as in
the current sheet paper, din = outer - 2 n w - 2 (n - 1) s, and the fill ratio
is (outer - din)/(outer + din). Two TopVia2 arrays join the underpass to
TopMetal2, one at each end, each filling a w by w landing.

The subcircuit takes the instance parameters below, all sizes in metres.

.. list-table::
   :header-rows: 1
   :widths: 15 55 30

   * - Parameter
     - Meaning
     - Planned value
   * - w
     - conductor width, windings, feeds and underpass
     - 8e-6
   * - s
     - spacing between windings
     - 2.1e-6
   * - turns
     - turns, a multiple of 0.25
     - 7.5
   * - dout
     - outer size of the spiral
     - 330e-6
   * - feed
     - length of each feed line beyond the outer edge
     - 20e-6


2. Inductance
=============

The body of the spiral follows the current sheet expression of Mohan,
Hershenson, Boyd and Lee ("Simple Accurate Expressions for Planar Spiral
Inductances", IEEE Journal of Solid-State Circuits, October 1999, the section
on the current sheet approximation),

   L = mu0 n^2 davg c1/2 (ln(c2/rho) + c3 rho + c4 rho^2),

with davg = (outer + din)/2, rho the fill ratio and the square coefficients
c1 = 1.27, c2 = 2.07, c3 = 0.18 and c4 = 0.13. At the planned point
din = 182.7 um, davg = 256.35 um and rho = 0.28730, which gives 23.44 nH.

Each feed line and the underpass adds its own inductance as a straight bar of
rectangular section (Greenhouse, "Design of Planar Rectangular
Microelectronic Inductors", IEEE Transactions on Parts, Hybrids and Packaging,
June 1974, the section on self inductance, after Grover's Inductance
Calculations),

   L = mu0/(2 pi) l (ln(2 l/(w + t)) + 0.50049 + (w + t)/(3 l)),

with t the metal thickness. Mutual inductance between the feeds, the
underpass and the windings is left out of the model.

A second and independent value comes from a Greenhouse partial inductance sum
over the winding segments of the centreline. It adds the self inductance of
every segment as a bar and the mutual inductance of every pair of parallel
segments, positive where their currents run the same way and negative where
they run against each other. The mutual terms use Grover's formula for
parallel filaments with offset ends, at Greenhouse's geometric mean distance
of two equal bars. Perpendicular segments couple not at all.

The current sheet expression is used inside the ranges of section 6. The
limit s <= 3 w is the range usually quoted for it. The turns and fill ratio
limits are this model's own choice, where the sheet picture of the current
holds and the innermost windings are still long against their width. The
paper itself was not read for this document.


3. Series resistance
====================

The series resistance adds the windings and feeds on TopMetal2, the underpass
on TopMetal1 and the two TopVia2 arrays,

   R = R_sq,TM2 l_TM2/w F_TM2 + R_sq,TM1 l_under/w F_TM1 + 2 R_via/N_via.

The skin factor F follows Yue and Wong ("On-chip spiral inductors with
patterned ground shields for Si-based RF ICs", IEEE Journal of Solid-State
Circuits, May 1998, the section on the physical model), with the current
confined to delta (1 - exp(-t/delta)),

   F = t/(delta (1 - exp(-t/delta))),   delta = sqrt(rho_m/(pi f mu0)),

where the metal resistivity rho_m is the sheet resistance times the thickness.
The factor is taken at the design frequency of 2.7 GHz, the top of the
filter's f0 row, so the model carries one resistance for the whole band.
TopMetal2 has a skin depth of 1.76 um at 2.7 GHz and 1.85 um at 2.45 GHz.

The layer table gives no temperature coefficient, so both halves of R carry
tc1 = 4.0e-3 per K from 27 C, the value of bulk aluminium (Modelica Standard
Library, Electrical.Machines.Thermal.Constants, alpha20Aluminium). A thin
film's is lower, so the model errs towards more loss when hot. R rises by
23.2 % from 27 C to 85 C, and the skin factor is kept at its 27 C value.

N_via is the number of TopVia2 cuts that a w by w landing holds, with the
kit's cut size TV2.a, space TV2.b and the larger of the enclosures TV2.c and
TV2.d. Per side floor((w - 2 enclosure + space)/(size + space)) cuts fit, so an
8 um landing holds 16 cuts. A width that holds no cut is refused.


4. Oxide and substrate
======================

Each end of a pi section carries Yue and Wong's shunt branch (section on the
physical model), an oxide capacitance in series with the substrate's
capacitance and resistance in parallel. The totals over the whole spiral are
the following::

   Cox = eps0 w (eps_TM2 l_TM2/t_TM2 + eps_TM1 l_under/t_TM1)
   Cs  = eps0 eps_ox floor(n) w^2/t_ox
   Csi = eps0 eps_si A/t_sub
   Rsi = rho_sub t_sub/A

t_TM2 and t_TM1 are the heights of the TopMetal2 and TopMetal1 bottoms above
the substrate, and eps_TM2 and eps_TM1 the series permittivities of the
dielectric layers below them. Cs is the overlap of the underpass with the
windings it crosses, across the dielectric between the TopMetal1 top and the
TopMetal2 bottom, and it joins LA to LB. A is the drawn metal area, each
underpass crossing counted once. A single section puts half of Cox and Csi
and twice Rsi at each end.

The layer table holds no substrate. The resistivity and permittivity are taken
from the IHP Open PDK notes "openEMS for IHP SG13G2 technology", section
"Python example", whose inductor models define the SG13G2 stack-up with a
silicon substrate of 2 S/m (50 ohm cm) and relative permittivity 11.9,
280 um thick, under an EPI layer of 5 S/m, 3.75 um thick. The model uses the
bulk values, rho_sub = 0.5 ohm m and eps_si = 11.9, and leaves the EPI layer
out.

The depth t_sub is a model assumption. The substrate is taken to return
through the surface contacts around the spiral, such as the guard ring of the
Spiral primitive, and not through the back of the die. A 330 um square on a
half space of silicon behaves like a disc of 187 um radius (the disc of equal
capacitance, 0.566 times the side), whose spreading resistance rho_sub/(4 a)
is about 670 ohm. The plate form above gives the same Rsi over the 0.049 mm2
of metal of the former 5.5-turn spiral at a depth of about 65 um, and
t_sub = 65 um is kept for every geometry. The 7.5-turn spiral has the same
outer size and 0.062 mm2 of metal, for which the same match would give about
83 um, inside the range of the table below.

The effect of this assumption was run with both values halved and doubled.
The following table gives how far the self resonance (section 5) and the
resonance of a tank move, the tank being the planned spiral, as its two-section
model, tuned to 2.45 GHz by a fixed capacitance of 140 fF across LA. The
figures come from
``python3 -m otter_tank.spiral_model build/models/inductor2.spice`` and are held by
``test_substrate_halved_or_doubled_moves_f0_by_the_stated_amounts``.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - Self resonance
     - 2.45 GHz tank
   * - rho_sub halved
     - -8.4 %
     - -3.8 %
   * - rho_sub doubled
     - +2.4 %
     - +1.5 %
   * - t_sub halved
     - -17.7 %
     - -4.5 %
   * - t_sub doubled
     - +25.3 %
     - +2.4 %

With t_sub doubled the self resonance rises to 6.36 GHz, above twice 2.7 GHz,
so the model returns to a single section and the tank moves less than it would
as a ladder. Kept at two sections, the same tank moves by +4.3 %. The other
three changes keep the ladder.


5. Self resonance and sections
==============================

The self resonance is the frequency where LA resonates with LB at AC ground
and SUB grounded. With LB grounded the admittance at LA is
j omega (Cs + Cp) + 1/Rp + 1/(R + j omega L), where Rp and Cp are Yue and
Wong's parallel equivalent of one shunt branch. Its imaginary part vanishes
where

   1 - R^2 (Cs + Cp)/L - omega^2 L (Cs + Cp) = 0,

which is Yue and Wong's self-resonance factor. Cp depends on the frequency,
so the root is found by bisection in Python and by 12 fixed-point steps inside
the SPICE model, starting from the resonance with Cs and half of Cox. The
tests of section 8 compare the two at a single-section and at a ladder point.

A single pi section holds its inductance only while the design frequency of
2.7 GHz lies below half the self resonance. Where it does not, the model
becomes a ladder of two pi sections with the same totals, R/2 and L/2 in each
series branch and Cox, Csi and 1/Rsi split 1/4, 1/2 and 1/4 over LA, the middle
node and LB. The ladder is used up to the self resonance itself. Beyond it the
geometry is refused. The SPICE model makes the same choice from the same
closed form.

The planned point takes the ladder of two sections. Its self resonance of
5.08 GHz puts half of it at 2.54 GHz, below 2.7 GHz, and the ladder resonates
at 5.56 GHz seen from LA. The former 5.5-turn spiral, which the tests keep as
their reference geometry, takes a single section, because its self resonance
of 7.04 GHz puts half of it at 3.52 GHz, above 2.7 GHz. A spiral of 7 turns and
400 um at the same width and spacing resonates at 4.04 GHz and takes the
ladder. Its ladder resonates at 4.47 GHz seen from LA.


6. Validity
===========

Each value is checked before any element is computed, and a value outside its
range raises ValueError naming the field and the limit. The ranges are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Field
     - Range
     - Reason
   * - turns
     - 2 to 8, a multiple of 0.25
     - current sheet expression
   * - spacing
     - s <= 3 w
     - current sheet expression
   * - outer
     - inner opening din > 0 and fill ratio 0.1 to 0.8
     - current sheet expression
   * - outer
     - innermost segment at least w long
     - room for the inner via landing
   * - feed
     - feed > w + s
     - the underpass landing ends w + s beyond the outer edge
   * - width
     - at least one TopVia2 cut in a w by w landing
     - via array resistance
   * - frequency
     - below half the self resonance for one section, below the self
       resonance for two
     - lumped pi sections

The SPICE model checks the same ranges and the same section choice. An
instance outside them gets an infinite series resistance, which ngspice
refuses as an error, so the run stops.


7. Kit values
=============

The metal, dielectric and via values come from the kit's layer table, read
when the model is generated. ITF lists the stack from the top down. Each
DIELECTRIC starts at the top of the DIELECTRIC listed after it, and the last
one rests on the substrate at height 0. A CONDUCTOR adds nothing to the stack
height. Its bottom is the top of the DIELECTRIC listed after it, and it is
embedded in the dielectrics listed above it. The layer table lists
oxTopMetal2 twice, 1.5 um each, and both count, so together they hold the
3.0 um of TopMetal2. The openEMS stack-up cited in section 4 places TopMetal1
and TopMetal2 at 6.43 um and 11.23 um above its epitaxial layer, the heights
below less the 0.4 um Trench layer at the bottom of the layer table.

The values the model uses are listed below.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Value
     - From the layer table
     - Used as
   * - TopMetal2 sheet resistance, thickness
     - 0.011 ohm, 3.0 um
     - rsq_top, t_top
   * - TopMetal2 bottom, top above the substrate
     - 11.63 um, 14.63 um
     - t_TM2
   * - TopMetal1 sheet resistance, thickness
     - 0.018 ohm, 2.0 um
     - rsq_under, t_under
   * - TopMetal1 bottom, top above the substrate
     - 6.83 um, 8.83 um
     - t_TM1
   * - dielectric, substrate to TopMetal2
     - 11.63 um, eps 4.177 in series
     - k_top = eps0 eps/t
   * - dielectric, substrate to TopMetal1
     - 6.83 um, eps 4.233 in series
     - k_under
   * - dielectric, TopMetal1 to TopMetal2
     - 2.80 um, eps 4.1
     - k_cross
   * - TopVia2 resistance per cut
     - 1.1 ohm
     - rpv

The TopVia2 cut size, space and enclosures (0.9, 1.06 and 0.5 um) come from
the kit's TV2 rules. A missing layer table, a line that does not parse, a
missing key or a missing layer raises ValueError with the path and, where
there is one, the line.


8. SPICE model
==============

The command ``python3 -m otter_tank.spiral_model OUT`` writes the library to
OUT and prints the figures of section 9. The library holds
``.subckt inductor2 LA LB SUB`` with the parameters of section 1, defaulting to
the planned point. Its first lines say that it is generated, by which command
and from which kit files. The kit values enter it as numbers, and every
length, L, R and C is a ``.param`` expression of the instance parameters
inside the subcircuit, so one model serves every instance. The network holds
only the model's own resistors, inductors and capacitors.

The tests write the model, run it in ngspice and compare it with the Python
values. Arithmetic checks use a fixed reference geometry, the former 5.5-turn
spiral (5.5 turns, 8 um width, 2.1 um spacing, 330 um outer size, 20 um
feeds), so that their figures do not follow the planned point. At the
reference geometry, which takes a single section, the DC resistance and the
low frequency inductance Im(Z)/omega must agree within 1 %, and the self
resonance from an AC sweep within 5 % of the closed form. For the planned
point and the 7 turn spiral of section 5, both ladders, the DC resistance and
the low frequency inductance must agree within 1 %, and the sweep must agree
within 1 % with the ladder's resonance and lie more than 5 % from the
single-section closed form, which shows the ladder was chosen.


9. Figures at the planned point
===============================

The figures at the planned point of 7.5 turns are listed below. All come
from ``python3 -m otter_tank.spiral_model build/models/inductor2.spice``, run
with $PDK_ROOT set and PYTHONPATH=src. Q at LA is Im(Z)/Re(Z) at LA with
LB and SUB grounded, with the resistance taken at 2.45 GHz.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Unit
   * - L of the body, current sheet
     - 23.44
     - nH
   * - L of the body, Greenhouse sum
     - 22.91
     - nH
   * - L total with feeds and underpass
     - 23.51
     - nH
   * - R at 2.7 GHz (model)
     - 22.55
     - ohm
   * - R at 2.45 GHz
     - 21.90
     - ohm
   * - Q of the metal (omega L/R) at 2.45 GHz
     - 16.5
     -
   * - Q at LA at 2.45 GHz, on the model's two sections
     - 4.81
     -
   * - Cox, total
     - 199.9
     - fF
   * - Cs
     - 5.81
     - fF
   * - Csi, total
     - 100.4
     - fF
   * - Rsi, total
     - 525
     - ohm
   * - self resonance
     - 5.08
     - GHz
   * - pi sections
     - 2
     -

The Greenhouse sum lies 2.3 % below the current sheet value. Note that the
substrate branches cost more than two thirds of the Q. Near 2.45 GHz the time
constant of Rsi with Cox and Csi sits close to the loss peak of a 50 ohm cm
substrate, so the spiral seen from LA has a Q of 4.8, where the metal alone
gives 16.5. The same branches bring about 86 fF in total at 2.45 GHz, plus Cs.

The SPICE model makes its section choice at 2.7 GHz, so the command takes Q
at 2.45 GHz on that network too, with R at 2.45 GHz. A single section would
read 3.8 there, because 2.45 GHz lies just below half the self resonance. An
ngspice AC point at 2.45 GHz on the generated model, whose R is taken at
2.7 GHz, gives 4.75 (``test_planned_quality_is_that_of_the_simulated_network``).

Magic gives a second value of the oxide capacitance. It was measured on the
former 5.5-turn spiral cell, for which the pex step of
``signoff run signoff/qfilter.toml`` reported 160.7 fF of wiring capacitance
found by Magic, against that spiral's model Cox of 158.1 fF, 1.6 % apart.
Magic's figure also holds fringe capacitance and the cell's guard ring, which
the model leaves out, so the two are expected to differ by a few percent in
that direction. The figure for the 7.5-turn cell comes from the next signoff
pex run.


10. Not modelled
================

The following effects are not in the model.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Effect
     - Note
   * - eddy currents in neighbouring metal
     - no metal other than the spiral is taken near it
   * - proximity effect between windings
     - the skin factor treats each conductor alone
   * - eddy loss in the substrate
     - the substrate is a resistance and capacitance only
   * - EPI layer
     - the 3.75 um EPI of the openEMS stack-up is left out
   * - frequency dependence of R
     - one resistance at 2.7 GHz serves the whole band
   * - temperature
     - the metal takes bulk aluminium's coefficient, the skin factor and the
       substrate none
   * - process corners
     - the typical layer table only
   * - capacitance between windings and fringe capacitance
     - not in Yue and Wong's branches
   * - mutual inductance of feeds and underpass with the windings
     - the feeds and underpass add their own inductance only
   * - patterned ground shield
     - none is drawn or modelled
