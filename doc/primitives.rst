..
   ======================================================================
   primitives.rst
   Layout primitives of the SG13G2 library
   ======================================================================

==========
Primitives
==========

Every primitive of otter-tank is a frozen dataclass that writes three views of
one cell: a SPICE subcircuit with its pins in a fixed order, a KLayout cell
whose devices are the kit's SG13_dev PCells and whose routing, dummies and
guard ring are drawn by the primitive, and a LEF 5.8 abstract with its pins
on metal and an obstruction over the rest. Construction checks every field
against the kit's rules, read from the kit's technology file and DRC rule
table, and against the primitive's own design limits, and raises
``ValueError`` naming the field and the limit before anything is drawn. A
value of the wrong type is refused with the kind of value expected, and a
range that is the primitive's own carries the words "a design limit". A list
given for a sequence field (the ratios of MirrorArray, and the capacitors of
CapArray with each of their pairs) is stored as a tuple, so the cell stays
hashable and equal to one built from tuples.

The signed-off cells are listed in ``src/otter_tank/cells.py``, each
primitive at the size the filter will use and at the ends of its field
ranges. ``make signoff`` draws them and runs ``signoff run
signoff/qfilter.toml``, whose drc, lvs, pex and lef checks judge each cell on
its own. ``make layout-check`` finds every HBT, MOS gate, resistor body and
MIM plate inside a closed ptap guard ring. The pictures of this document are
drawn from the built GDS by ``make pictures`` (``scripts/draw_pictures.py``)
and copied here by ``make commit-pictures``.


1. HbtPair
==========

Two npn13G2 devices share their emitter net, with shorted dummies at both
ends of the row and the pair's inner device mirrored so that both collectors
and bases leave the row symmetrically on Metal2. The fields and their limits
are listed below.

.. list-table::
   :header-rows: 1

   * - Field
     - Planned
     - Range
     - Source
   * - emitters
     - 2
     - 1 to 10
     - npn13G2_minNX, npn13G2_maxNX
   * - dummies (each end)
     - 1
     - 0 to 4
     - design limit
   * - spacing (um)
     - 1.0
     - 0.31 to 20
     - pSD.b, design limit

The ports are C1, C2, B1, B2, E and SUB.

.. image:: pictures/hbt_pair.png


2. GuardRing
============

A closed ptap ring of Activ under pSD with a contacted Metal1 strap surrounds
a given box, with an NWell ring and its ntap outside it as an option. Every
other primitive places one around its devices. The ring's width lies between
one contact with its enclosure (Cnt.a and Cnt.c) and 10 um, a design limit,
and its box must leave a hole wider than Act.b, pSD.b and M1.e. The ports are
SUB and, with the NWell ring, NW.

.. image:: pictures/guard_ring.png


3. Spiral
=========

The spiral is the kit's symmetric octagonal inductor2, placed as the kit's
SG13_dev PCell so that the kit's LVS deck recognises it, with TopMetal1 feed
lines that continue the PCell's leads out of its outline to the pins LA and
LB, and a ptap guard ring around the outline that carries SUB. Its model is
described with its limits in the document "Spiral model". The planned cell
has 9 turns, 8 um width, 2.1 um spacing, d = 146.82 um and 20 um feed lines.

The PCell raises a d below its least value without a word, and its drawn
sizes differ from those given, so the primitive draws the PCell alone when it
is built and reads the octagon back: turns, width, the gap on the side flats
(2.11 um for s = 2.1 um), the inner opening, the outer size (324.58 um) and
the least space between turns, which the kit's deck reports as s (2.097 um).
The SPICE view's instance carries w, s, d and nr_r as the deck reads them,
so lvs compares all four, and the drawn inner opening din and the feed
length, which only the model reads. For the planned cell it is
``XL1 LA LB SUB inductor2 w=8u s=2.097u d=147.028u nr_r=9 din=146.82u
feed=20u``.

The fields and their limits are listed below.

.. list-table::
   :header-rows: 1

   * - Field
     - Planned
     - Range
     - Source
   * - turns
     - 9
     - 2 to 10, whole turns
     - the model's range (Spiral model, section 6)
   * - w (um)
     - 8
     - 2 to 30, on 0.01 um
     - the PCell's Wmin, Slt.c
   * - s (um)
     - 2.1
     - 2.1 to three widths, on 0.005 um
     - the PCell's Smin, TM2.b, the model's range
   * - d (um)
     - 146.82
     - what the PCell draws, on 0.01 um
     - read back from the PCell drawn alone
   * - feed (um)
     - 20
     - the ring and a 1 um pin outside it, at least 3.03
     - pSD.c1
   * - outline
     - 384.6 um across
     - at most 400 um
     - GFil.i, since every nofill layer covers it

The width range is bounded in practice by GFil.i. With 2 turns and s =
2.1 um, the PCell's least d already gives an outline over 400 um above
w = 26.66 um, so spiral_wide is drawn at w = 26 um. The cells spiral_least
(2 turns, w 2 um, the least d of 25.84 um, the least feed) and spiral_most
(10 turns, w 8 um, d 142 um, whose outline is exactly 400 um) lie at the
other ends.

.. image:: pictures/spiral.png


4. MirrorArray
==============

A reference and up to six outputs are built from identical sg13_hv_nmos units
(the kit's nmosHV PCell, all of one w, l and ng) placed in one row, each
branch a whole number of units. The row is placed in mirror image about its
middle, so that every branch has its centroid exactly on the row's centre,
and shorted dummy units close both ends. One gate line on Metal1 joins the
gates of every active unit. The cell does not tie G to REF, which the user
does. As an option, each unit has its own rppd degeneration resistor drawn
beneath it, between the unit's source and S. The units of one branch have
their sources joined on a Metal3 track of their own, so the drawing holds the
same parallel units and resistors as the SPICE view, which has one instance
per unit. A ptap guard ring surrounds the cell and carries SUB.

The planned cell holds the filter's core sinks (XMREF, XMDP, XMDN, XMFA and
XMFB of the filter schematic with their rppd resistors): units of w = 10 um,
l = 2 um and ng = 2, ratios 2, 28, 28, 24 and 24 with the reference first,
two dummies at each end and one rppd of w = 1 um and l = 10 um under every
unit. It is 625.9 um by 49.7 um. The long row was accepted for this cell.
S is an 8 um wide Metal2 bar under the resistors, because the whole 5.3 mA of
the planned cell flows along it.


4.1 Fields
----------

The fields and their limits are listed below. Kit rules are read from the
kit's technology file when a cell is constructed.

.. list-table::
   :header-rows: 1

   * - Field
     - Planned
     - Range
     - Source
   * - w (um, all fingers)
     - 10
     - 0.3 a finger to 10 in all
     - nmosHV_minW, nmosHV_maxW
   * - w / ng (um)
     - 5
     - on the 5 nm grid
     - design limit (the PCell rounds each finger to the grid)
   * - l (um)
     - 2
     - 0.45 to 10
     - nmosHV_minL, nmosHV_maxL
   * - ng
     - 2
     - 1 to 100
     - nmosHV_maxNG
   * - ratios (units, reference first)
     - 2, 28, 28, 24, 24
     - 1 to 6 outputs, each count at least 1, at most 128 units in all, at
       most one odd count
     - design limits, mirror placement
   * - dummies (each end)
     - 2
     - 0 to 4
     - design limit
   * - degeneration (rppd l in um, or None)
     - 10
     - 0.5 to 50
     - rppd_minL, design limit
   * - row length (um, ring included)
     - 625.9
     - at most 1000
     - design limit, the filter block's width (its core column is 150 to
       250 um, narrower than the planned row)

The row length is taken from the plan that is drawn, once every other field
has passed, and a refusal names ratios, dummies, ng and l, which set it. The
rppd width is fixed at 1 um, and every length is checked against the
5 nm grid. A finger is never narrower than nmosHV_minW, so the PCell's broken
contacts on an odd finger under 0.3 um cannot occur. Two or more odd counts
cannot share one centre in a row placed in mirror image, and such ratios are
refused with a message that gives every count doubled.


4.2 Placement
-------------

Half of every branch is spread over the left half of the row by sorting the
units on (2 j + 1) / (2 h), where h is the branch's half count and j runs from
0 to h - 1. The right half is the mirror image of the left, and the one odd
branch, if any, takes the middle unit. In the planned cell the two reference
units sit at slots 26 and 79 (counted from 0) of the 106 active units, the
outputs repeat in the order D1, D2, D3, D4 across the left half and in
reverse across the right, and the two middle units (both D2) are the only
neighbours of one branch. Every
unit has the same orientation, and every resistor sits at the same offset
under its unit, so the resistors share the units' centroids.


4.3 Ports
---------

The ports are listed below in the SPICE order.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - REF
     - Metal3, across the cell
     - drain of the reference units
   * - G
     - Metal2, to the top edge
     - gate line of every active unit
   * - D1 to DN
     - Metal3, across the cell
     - drains of each output's units
   * - S
     - Metal2 across the cell (Metal3 without degeneration)
     - far end of every resistor, or every source without degeneration
   * - SUB
     - Metal1 ring
     - guard ring, bulks, dummy units and dummy resistors

.. image:: pictures/mirror_array.png

The left end of the row is shown below.

.. image:: pictures/mirror_array_end.png


4.4 Signed-off cells
--------------------

Three cells are signed off, listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Unit (w, l, ng)
     - Ratios
     - Dummies
     - Degeneration
   * - mirror_array
     - 10 um, 2 um, 2
     - 2, 28, 28, 24, 24
     - 2
     - 10 um
   * - mirror_array_least
     - 0.3 um, 0.45 um, 1
     - 1, 2
     - 0
     - none
   * - mirror_array_most
     - 10 um, 2 um, 2
     - 8, 20, 20, 20, 20, 20, 20
     - 4
     - 50 um

The least cell holds three units because ratios of 1 and 1 have no common
centroid in one row. ``signoff run signoff/qfilter.toml --only
drc,lvs,pex,lef`` passes drc, lvs, pex and lef for all three cells, where lvs
matches 212, 3 and 256 devices after the shorted dummies are dropped.
``make layout-check`` finds every gate and resistor body inside the ring.


4.5 Ratios against the hand figures
-----------------------------------

With G tied to REF, 100 uA into REF and every output drain held at the
reference's drain voltage, each unit sees the same gate, drain and source
voltages, so an output of n units carries n / 2 of I_REF. This gives 1.4 mA
for D1 and D2 and 1.2 mA for D3 and D4. The deck holds S and SUB at 0 V and
runs at tt and 27 C. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Output
     - Hand (mA)
     - SPICE view (mA)
     - Extracted (mA)
   * - D1
     - 1.4
     - 1.4
     - 1.40166
   * - D2
     - 1.4
     - 1.4
     - 1.40134
   * - D3
     - 1.2
     - 1.2
     - 1.20148
   * - D4
     - 1.2
     - 1.2
     - 1.20121

The SPICE view meets the hand figures to the last digit that ngspice prints
(a worst deviation of 2e-16) against the 3 % limit. Identical units at
identical voltages give exactly the ratio of their counts, so this check
confirms the view's branches and counts. The extracted netlist holds the
drawn fingers (w = 5 um each) with the wiring's capacitance and resistance,
because signoff/qfilter.toml extracts this cell with parasitics = "rc". Its
outputs lie 0.10 % to 0.12 % high. The testbench feeds S at its label at
the bar's left end, and the IR drop along the bar raises the reference
units' sources, which sit a quarter of the row from each end, more than the
average source of the evenly spread outputs. A common centroid cancels only
a linear drop. An rc extraction of an earlier 2 um wide bar, run once with
the same deck and not kept in the figures file, gave outputs up to 0.53 %
high, and the bar was widened to 8 um. The reference unit operates at V_GS = 1.092 V with
gm/I = 4.49 /V, gmb/I = 1.29 /V and R = 2639 ohm, so (gm + gmb) R = 0.763.


4.6 Matching
------------

The ratio error of output k is estimated from the kit's mismatch cards. A
unit's current moves by

   dI / I = (gm/I dVt + dbeta + G dR/R) / (1 + G),  G = (gm + gmb) R,

a branch of n units averages n such draws, and the forced reference adds its
own, so sigma_k = sigma_unit sqrt(1/n_k + 1/n_REF). The sg13_hv_nmos card of
mos_tt_mismatch draws delvto (7 mV) and factuo (0.5 %) over sqrt(m l w) in
um2, and w and l by 3 nm each instance. The rppd draw is the one of the
ResistorPair's estimate (section 6.6), with the card read by the same code,
so one 1 um by 10 um resistor varies by 0.560 %, its body's share, since the
heads are not drawn. A unit of 10 um by 2 um varies
by 1.565 mV in threshold and 0.189 % in beta. Every value is parsed from the
model files when the estimate is made. Note that the rppd card draws its
numbers of standard deviations as gauss(1, 1), with a mean of 1, so every
resistor also moves by one sigma together, which cancels in a ratio of
identical resistors. The cell holds no capacitor, so
cap_typ_mismatch is not loaded.

The Monte Carlo runs the SPICE view 20 times with seeds 1 to 20. The sigma of
each output's I_out / (n I_REF) is compared with the estimate below.

.. list-table::
   :header-rows: 1

   * - Output
     - Mean (%)
     - Sigma (%)
     - Estimate (%)
     - Sigma / estimate
   * - D1
     - -0.160
     - 0.408
     - 0.350
     - 1.17
   * - D2
     - -0.139
     - 0.412
     - 0.350
     - 1.18
   * - D3
     - -0.120
     - 0.379
     - 0.352
     - 1.08
   * - D4
     - -0.146
     - 0.420
     - 0.352
     - 1.19

The worst quotient, 1.19, is inside the factor of 1.5. Twenty samples give a
sigma to about 16 %, and the reference's two units dominate every output's
error, so the four rows are not independent checks and their means move
together.

Every figure of sections 4.5 and 4.6 is in ``designs/primitives/mirror_array.txt``,
written by ``signoff extract signoff/qfilter.toml mirror_array`` followed by
``python3 -m otter_tank.characterise.mirror build/characterise/mirror
--extracted build/extracted/mirror_array.spice``.


4.7 Not done
------------

The hand check and the Monte Carlo were run on the planned cell alone, at tt
and 27 C, and no other corner or temperature was run. The Monte Carlo used
the SPICE view, not the extracted netlist. The extracted run fed S at one
point, and a filter layout that straps S along the bar will see a smaller
drop. The least and most cells were signed off but not simulated, and their
netlists carry capacitance alone.


5. CapArray
===========

CapArray places square cap_cmim units of one size in a grid and shares them
out among named capacitors. Each row holds ``columns`` units of one capacitor,
and the rows of every capacitor are mirrored about the horizontal centre line,
so that each capacitor's centroid is the centre of the array. A ring of dummy
units of the same size surrounds the active rows. The cell is drawn from the
kit's SG13_dev cmim PCell, and the routing, dummy ties and guard ring are the
primitive's own.

The planned cell ``cap_array`` holds the tank capacitors C1P, C2P, C1N and
C2N as 4, 6, 4 and 6 units of 2.92 um (section 5.5.1), in 20 rows of one unit
with 46 dummies, and measures 48.9 x 100.62 um.

.. image:: pictures/cap_array.png


5.1 Layout
----------

Every active unit's top plate (TopMetal1, the MIM's PLUS terminal) reaches a
TopMetal2 track along its row through one TopVia2 at its centre. Its bottom
plate (Metal5, the MINUS terminal) reaches a Metal4 track along the same row
through a Via4 array. The units of a row therefore share one track on each
metal.

The first half of the ``capacitors`` list has its buses on the left of the
array and the second half on the right, so the planned cell has the p
capacitors on the left and the n capacitors on the right. Both tracks of a row
run to the side of its capacitor, where a vertical bus on the same metal joins
the rows of that capacitor. On each side the Metal4 buses lie nearest the
array and the TopMetal2 buses beyond them. The rows are ordered so that on
each side the rows of one capacitor lie wholly inside those of the capacitor
before it, and the buses are nested like parentheses, so no track crosses a
bus of another net on its own metal. At each depth the rows of the left and
the right capacitor alternate, which places every row of one side between
rows of the other and keeps the p and n wiring alike. The planned cell's rows
are listed below from the top, and the lower ten mirror the upper ten.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rows
     - Capacitors
   * - 1 to 4
     - c1p, c1n, c1p, c1n
   * - 5 to 10
     - c2p, c2n, c2p, c2n, c2p, c2n
   * - 11 to 20
     - rows 10 to 1 mirrored

A capacitor with an odd number of rows takes the centre row. Only one can,
and it must be the innermost capacitor of its side, which the primitive
arranges.

Each dummy ties its top plate to its own bottom plate through a TopMetal1 tab
that leaves the MIM on the side away from the array and a TopVia1 beyond the
MIM edge. The TopVia1 must stay off the MIM, where it would land on the
dielectric. The dummy bottom plates are joined by Metal5 into a ring, and
Metal5 straps from the top and bottom dummy rows drop through a via stack to
the Metal1 of a 1 um ptap guard ring (port SUB). The dummies use neither
TopMetal2 nor Metal4, so the row tracks pass over and under them freely.
LVS drops them as shorted devices, and the SPICE view leaves them out.

The unit pitch is the same across and down. It is the largest of the Metal5
plate plus its space (Mn_e, or Mn_f for a plate wider than 10 um), a
TopMetal2 track of 2 um plus TM2_b, the PCell's top plate plus TM1_b, and the
unit plus Mim_b. For the planned cell it is 4.36 um.


5.2 Fields
----------

The fields and their limits are listed below. Construction raises ValueError
naming the field and the limit before anything is drawn.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Field
     - Limit
     - Source
   * - capacitors
     - 2 to 4 (name, units) pairs
     - design limit
   * -
     - names are distinct identifiers, case ignored
     - SPICE, which ignores case
   * -
     - 1 to 16 units each, whole numbers
     - design limit
   * -
     - units fill whole rows of ``columns``
     - one capacitor per row
   * -
     - at most one capacitor with an odd number of rows
     - common centroid about the centre line
   * - unit
     - side of the square unit in um, on the 0.005 um grid
     - grid
   * -
     - unit capacitance at least 1 fF
     - cmim_minC
   * -
     - at least 1.14 um
     - cmim_minLW, Mim_a
   * -
     - area at least 1.3 um2
     - Mim_f
   * -
     - area at most 5625 um2
     - Mim_g
   * -
     - unit capacitance at most 8 pF
     - cmim_maxC
   * -
     - at most 1000 um
     - cmim_maxLW
   * -
     - 2.4 to 10 um
     - design limit. Below 2.4 um the PCell's top plate holds one Vmim
       column and is 1.26 um wide, too narrow for a TopVia2 within TV2.c and
       for TM1.a. The upper limit keeps cap_array_most inside the filter's
       core column and its DRC run short.
   * - columns
     - 1 to 4 units per row
     - design limit
   * - name
     - a cell name of letters, digits and _
     - library
   * - kit
     - ihp-sg13g2
     - library

The unit capacitance is checked as C = cmim_caspec A + cmim_cpspec P with the
kit's 1.5 fF/um2 and 40 aF/um. The kit limits are tested where each is the
first to bind, for example a 1.14 um unit meets cmim_minLW but has 1.2996 um2
of area, under Mim_f.


5.3 Ports
---------

The ports are listed below in the order of the SPICE subcircuit, shown for a
capacitor named c1p. Each capacitor adds its own pair in the order of the
``capacitors`` field, and SUB comes last.

.. list-table::
   :header-rows: 1
   :widths: 20 22 58

   * - Port
     - Metal
     - Description
   * - C1P_TOP
     - TopMetal2
     - top plates (PLUS), the bus on the capacitor's side
   * - C1P_BOT
     - Metal4
     - bottom plates (MINUS), the bus on the capacitor's side
   * - SUB
     - Metal1
     - ptap guard ring, dummy plates

The SPICE view holds one cap_cmim instance per unit, top plate first, because
the kit's mismatch draw is made per instance and scales with 1/sqrt(l w) only,
not with m. LVS merges the parallel units.


5.4 Cells
---------

The signed-off cells are listed below. Each passes drc, lvs, pex and lef in
``signoff run signoff/qfilter.toml --only drc,lvs,pex,lef`` and the guard ring
check of ``make layout-check``. The wiring figure is signoff's pex figure, all
wiring capacitance found by Magic, coupling to SUB included.

.. list-table::
   :header-rows: 1
   :widths: 18 38 10 18 16

   * - Cell
     - Capacitors
     - Unit
     - Size (um)
     - Wiring (fF)
   * - cap_array
     - c1p 4, c2p 6, c1n 4, c2n 6, 1 column
     - 2.92
     - 48.9 x 100.62
     - 165.0
   * - cap_array_least
     - c1 1, c2 2, 1 column
     - 2.4
     - 31.98 x 25.18
     - 17.18
   * - cap_array_most
     - c1p, c2p, c1n, c2n 16 each, 4 columns
     - 10.0
     - 106.26 x 216.74
     - 569.7

Two capacitors of one unit each cannot be common-centroid in this scheme,
so the least cell takes one and two units.


5.5 Capacitance
---------------

5.5.1 Planned size
~~~~~~~~~~~~~~~~~~

The unit was sized for a C1 of 5.9 um and a C2 of 7.2 um, the schematic's
before the octagonal spiral, each a single cap_cmim device. By the kit's area
and perimeter figures they are

    C1 = 1.5 x 5.9^2 + 0.04 x 4 x 5.9 = 53.159 fF

    C2 = 1.5 x 7.2^2 + 0.04 x 4 x 7.2 = 78.912 fF

and the share C1/(C1 + C2) is 0.4025. A 2.92 um unit holds 12.790 fF of area
and 0.467 fF of perimeter capacitance, 13.257 fF in all. The comparison of
candidate units on the 5 nm grid is given below.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Unit (um)
     - C1, 4 units (fF)
     - from 5.9 um
     - C2, 6 units (fF)
     - from 7.2 um
   * - 2.915
     - 52.849
     - -0.58 %
     - 79.273
     - +0.46 %
   * - 2.92
     - 53.027
     - -0.25 %
     - 79.541
     - +0.80 %
   * - 2.93
     - 53.385
     - +0.42 %
     - 80.077
     - +1.48 %

The 2.92 um unit keeps C1, which sets the share, within 0.25 % of the
schematic. The array's share is 4/10 = 0.4000, 0.62 % under that of the
earlier schematic, whatever the unit. The present C2 of 7.125 um is 77.3 fF,
under c2's 79.541 fF.

5.5.2 Hand check
~~~~~~~~~~~~~~~~

The SPICE view was run in ngspice with cap_typ at 1 MHz, where the model's
55 mohm in series is negligible against 3 Mohm of reactance. One plate was
driven at a time with every other port held at 0 V, and the capacitance is
the current reaching the other plate over 2 pi f. The hand figure is units x
(cmim_caspec A + cmim_cpspec P) with the kit's values. The results, made by
``python3 -m otter_tank.characterise.capacitors build/characterise/capacitors``,
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Capacitor
     - Hand (fF)
     - Simulated (fF)
     - Limit
   * - c1p, c1n
     - 53.027
     - 53.027
     - 3 %
   * - c2p, c2n
     - 79.541
     - 79.541
     - 3 %

The hand figure uses the kit's own card equation and constants, which the
cap_cmim model evaluates in the same way, so the check confirms the unit count
and the drawn unit size of the SPICE view and cannot find an error in the
model. The tests compare each committed figures file of this section with a
rerun of the same code, which shows that a run is reproducible.

The same runs on the netlist of ``signoff extract signoff/qfilter.toml
cap_array``, made by the command above with ``--extracted
build/extracted/cap_array.spice``, are listed below and kept in
designs/primitives/cap_array_extracted.txt. The through figure includes the
wiring's capacitance from plate to plate, and the two columns after it are
each plate's capacitance to every other net, SUB included.

.. list-table::
   :header-rows: 1
   :widths: 16 17 15 19 19 14

   * - Capacitor
     - Through (fF)
     - Over hand
     - Top to others (fF)
     - Bottom to others (fF)
     - Limit
   * - c1p
     - 54.603
     - +2.97 %
     - 16.14
     - 30.33
     - 4 %
   * - c2p
     - 81.511
     - +2.48 %
     - 16.80
     - 36.88
     - 4 %
   * - c1n
     - 54.594
     - +2.95 %
     - 15.36
     - 29.58
     - 4 %
   * - c2n
     - 81.502
     - +2.47 %
     - 14.32
     - 33.71
     - 4 %

The wiring adds about 1.6 fF across C1 and 2.0 fF across C2, which lifts both
by 2.5 to 3.0 % over the units alone. The check refuses a through figure more
than 4 % from the hand figure. That leaves room for the wiring and refuses a
unit lost or added, which moves a capacitor by 16.7 % or more. The
capacitance of the plates to other nets is reported and not judged, because
no hand figure gives it and signoff's pex figure of section 5.4 sums the
wiring of every net, so it bounds none of these figures alone.

The bottom plates carry about twice the parasitic capacitance of the top
plates, because the Metal5 plates are larger than the top plates and lie,
with the Metal4 tracks, nearer the substrate. The c2n top plate sees about
2.5 fF less than c2p. The two c2n rows at the centre line face each other,
where every other row faces rows of other nets.


5.6 Matching
------------

The kit's cap_typ_mismatch library scales each cap_cmim instance by
1 + (agauss(1, 0.01, 1) - 1)/sqrt(l w), with l w in um2. A unit of 2.92 um
therefore has a relative sigma of 0.01/2.92 = 0.342 %. For the share
r = C1/(C1 + C2) of n1 and n2 independent units of relative sigma s, the
Pelgrom estimate is

    sigma(r)/r = (1 - r) s sqrt(1/n1 + 1/n2)

which is 0.6 x 0.342 % x 0.6455 = 0.1326 % for 4 and 6 units. The
characterisation reads the draw's 0.01 and 1 and the root-area scaling from
the kit's library, and stops if the form differs. Twenty runs of the SPICE view with ngspice seeds 1 to 20 gave
the results below, made by the command of section 5.5.2.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Share
     - Mean
     - Sigma
     - Pelgrom
     - Ratio
   * - c1p/(c1p + c2p)
     - 0.39978
     - 0.1380 %
     - 0.1326 %
     - 1.04
   * - c1n/(c1n + c2n)
     - 0.39982
     - 0.1452 %
     - 0.1326 %
     - 1.09

Both are within the factor of 1.5 that the characterisation requires. A test
prints the capacitance of two units of one capacitor from one run, and they
differ, so the units draw independently. The kit models mismatch only as this
random term per device. It has no gradient, edge or distance term, so the
Monte Carlo cannot show what the common-centroid placement and the dummy ring
are for, and the result would be the same for any placement of the units.


5.7 Not done
------------

The following were not run.

* The hand check and Monte Carlo were run on cap_array only, not on
  cap_array_least or cap_array_most.
* No run at cap_bcs or cap_wcs, or at other temperatures.
* No Monte Carlo of the extracted netlist.
* Magic was run for capacitance only, so the wiring's series resistance is
  not known.
* No check of gradients, since the kit has no model for them.


6. ResistorPair
===============

ResistorPair holds two equal rppd resistors, A and B, for the filter's load
resistors R_L. Each resistor is split into equal segments of the kit's rppd
PCell (b=0), and the segments stand side by side in one row in a
common-centroid order, ABBA for two segments each and ABBA repeated for more.
Dummy segments of the same size close the row at both ends, with both ends and
the bulk on SUB, so LVS drops them as shorted devices. The segments of a
resistor are joined in parallel, which keeps the resistor equal to one
segment of the full width, or in series. The row sits inside a GuardRing, whose
port SUB is also the bulk (bn) of every segment.


6.1 Layout
----------

Neighbouring segment bodies are placed twice the pSD enclosure (Rppd.b, 0.36
um) apart, so the implant, SalBlock and EXTBlock of neighbours abut or merge,
and with dummies at the ends every segment has the same neighbours. Every end
has a Metal1 stub that runs straight out of the row to a horizontal Metal2
track, with one row of Via1 where the stub meets its own net's track. The top
ends are joined above the row and the bottom ends below it. Nets whose spans
overlap take separate tracks. The ports A1 and B1 run on their tracks to the
left edge of the cell and A2 and B2 to the right edge, across the ring. The
Metal1 stubs of the dummies run into the ring. In the parallel cells the
tracks of A lie next to the row on both sides, so every stub of B is one track
pitch (0.5 um) longer than those of A. That difference is Metal1 wiring, which
no check here extracts as resistance.

In parallel every top end of A is A1 and every bottom end is A2, and likewise
for B. In series the segments of each resistor are chained from left to
right, turning at the bottom and the top by turns, so with an even count both
A1 and A2 are top ends. The SPICE view writes one rppd instance per segment
and leaves the dummies out. The kit's mismatch model draws once per instance,
so a Monte Carlo run of the view sees independent segments, as in the layout.

.. image:: pictures/resistor_pair.png


6.2 Fields
----------

Construction checks every field as listed below and raises ValueError naming
the field and the limit before anything is drawn. Width and length must lie
on the 0.005 um grid.

.. list-table::
   :header-rows: 1
   :widths: 14 16 30 40

   * - Field
     - Default
     - Range
     - Source of the limit
   * - width
     - 1.0 um
     - 0.5 to 1000 um
     - rppd_minW, Rppd.a, rppd_maxW
   * - length
     - 3.9 um
     - 0.5 to 1000 um
     - rppd_minL, Rppd.e, rppd_maxL
   * - segments
     - 2
     - 1, or even from 2 to 8
     - design limit
   * - dummies
     - 1
     - 0 to 4 at each end
     - design limit
   * - connection
     - parallel
     - parallel or series
     - design limit
   * - order
     - "" (ABBA repeated)
     - segments A and as many B, common-centroid
     - design limit

An odd count of segments above one has no common-centroid order in one row,
so it is refused. One segment each is a plain pair in the order AB or BA. The
IHP PCell traps on narrow fingers (under 0.3 um) and on bends cannot occur,
because the width is at least 0.5 um and b is always 0. The PCell's own
segmentation is not used, so its segments cannot overlap.


6.3 Ports
---------

The ports are listed below, in the order of the SPICE subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 10 14 60

   * - Port
     - Layer
     - Use
   * - A1
     - Metal2
     - first end of resistor A, left edge
   * - A2
     - Metal2
     - second end of resistor A, right edge
   * - B1
     - Metal2
     - first end of resistor B, left edge
   * - B2
     - Metal2
     - second end of resistor B, right edge
   * - SUB
     - Metal1
     - guard ring, bulk of every segment and both ends of every dummy


6.4 Cells
---------

The signed-off cells are listed below. The first is the filter's load pair
(XRLA and XRLB of the schematic, rppd w=2u l=3.9u), each resistor made of two
parallel segments of w=1u l=3.9u.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 12 12 14

   * - Cell
     - Width
     - Length
     - Segments
     - Dummies
     - Connection
   * - resistor_pair
     - 1.0 um
     - 3.9 um
     - 2
     - 1
     - parallel
   * - resistor_pair_least
     - 0.5 um
     - 0.5 um
     - 1
     - 0
     - parallel
   * - resistor_pair_most
     - 1.0 um
     - 3.9 um
     - 8
     - 4
     - series

All three pass drc, lvs, pex and lef in
``signoff run signoff/qfilter.toml --only drc,lvs,pex,lef`` and the guard ring
check of ``make layout-check``.


6.5 Resistance
--------------

The rppd subcircuit passes the r3_cmc device a width W = w + 0.006 um, and the
r3_cmc card adds its own xw = 0.006 um to that, so the body's effective width
is w + 0.012 um. The head resistance is rc = rzspec / w at each end, with
rzspec = 35e-6 ohm m and the drawn w. r3_cmc divides rc by the contact counts
c1 and c2, which the subcircuit sets to 1, and it adds no temperature shift
at 27 C. This follows the instance initialisation of the R3-CMC Verilog-A
model that the PDK ships, where rc1 = (rc + rcw / w) / c1 with rcw = 0. The
model's r0 also carries a factor (1 - dfinf sqrt(dp)) = 0.9968, which the
hand figure leaves out. The simulation below agrees with the figure without
it to within 2 ppm, so at this bias the depletion term cancels the factor.
One segment is

.. math::

   R_{seg} = r_{sh} \frac{l}{w + 0.012\,\mu m} + 2 \frac{r_{zspec}}{w}

with r_sh = 260 ohm/sq (rsh_rppd of res_typ). For w = 1 um and l = 3.9 um this
gives 260 x 3.9 / 1.012 = 1001.98 ohm of body and 2 x 35 ohm of head, so
1071.98 ohm. Two in parallel give 535.99 ohm and two in series 2143.95 ohm.
The single w=2u l=3.9u rppd of the schematic computes to 538.98 ohm, so the
split pair is 0.55 % lower, because the width offset is counted once per
segment.

The SPICE view was run in ngspice (op, res_typ, 0.1 V across each resistor
with its second end and SUB at ground) by
``python3 -m otter_tank.characterise.resistors OUT_DIR``, which wrote the
figures file designs/primitives/resistor_pair.txt. The results are listed
below. The check refuses a simulated value more than 3 % from the hand
figure.

.. list-table::
   :header-rows: 1
   :widths: 22 20 20 20

   * - Connection
     - Hand
     - R_A simulated
     - R_B simulated
   * - parallel
     - 535.988 ohm
     - 535.989 ohm
     - 535.989 ohm
   * - series
     - 2143.95 ohm
     - 2143.95 ohm
     - 2143.95 ohm

The hand figure takes rsh_rppd, rzspec and both width offsets from the kit's
own card and corner library, which also evaluate the view's rppd instances,
so the check confirms the segment count, the connection and the drawn sizes
of the SPICE view and cannot find an error in the model. The tests compare
each committed figures file of this section with a rerun of the same code,
which shows that a run is reproducible.

The netlist extracted by ``signoff extract signoff/qfilter.toml
resistor_pair`` was run with the same deck by adding
``--extracted build/extracted/resistor_pair.spice`` to the command above,
which wrote designs/primitives/resistor_pair_extracted.txt. signoff/qfilter.toml
extracts this cell with wire resistance (parasitics = "rc"), as it does the
mirror_array. R_A reads 543.421 ohm and R_B 543.891 ohm, 1.39 % and 1.47 %
over the hand figure (``make characterise``). The netlist holds 9.6 to
10.8 ohm between each segment end and its track and 0.9 to 1.3 ohm along the
tracks to the ports, and Magic marks every rppd postsim=1, which takes
rqrc / w = 4.5 ohm from each head. The check refuses a figure more than 2 %
from the hand figure, which leaves room for that wiring and refuses a segment
lost or added, since either moves a resistor by a third or more. R_B reads
0.09 % above R_A, a systematic offset of the wiring that the Monte Carlo of
section 6.6, run on the SPICE view, does not contain.


6.6 Matching
------------

With sw_mman = 1 (the res_typ_mismatch section), r3_cmc draws three terms for
every instance, each scaled with the instance's W (w + 0.006 um), l and
multiplier m (sw_mmgeo = 0 takes the instance's W and l, not the effective
ones):

.. list-table::
   :header-rows: 1
   :widths: 20 30 30

   * - Term
     - Standard deviation
     - Card value
   * - sheet resistance
     - smm_rsh / sqrt(m W l), relative, in %
     - smm_rsh = 1.5 %um
   * - width
     - smm_w / sqrt(m l), absolute
     - smm_w = 0.01 um^1.5
   * - length
     - smm_l / sqrt(m W), absolute
     - smm_l = 0.01 um^1.5

The kit models no mismatch of the head resistance rc, so the spread of a
segment is that of its body times the body's share of the segment. A segment
of the load pair gives 0.757 % from the sheet, 0.500 % from the width and
0.256 % from the length, 0.943 % in all, and with the body's share of 0.935 a
segment spread of 0.881 %. A resistor of n equal segments in parallel or in
series spreads by the segment's figure over sqrt(n), and the ratio R_A / R_B
by sqrt(2) times that of one resistor, so the Pelgrom estimate for the load
pair is 0.881 %. Note that a single instance with m = n is drawn once, with
the spread divided by sqrt(n).

The Monte Carlo run of the same command (20 runs of the view in
res_typ_mismatch, seeds 1 to 20, one ngspice thread each) gave the figures
below. The check refuses a simulated spread more than a factor of 1.5 from
the estimate.

.. list-table::
   :header-rows: 1
   :widths: 50 20

   * - Figure
     - Value
   * - relative standard deviation of R_A / R_B, simulated
     - 0.944 %
   * - Pelgrom estimate
     - 0.881 %
   * - simulated over estimate
     - 1.07
   * - mean of R_A over the 20 runs, above the res_typ figure
     - 0.60 %
   * - shift expected from the kit's draws
     - 0.48 %

The kit writes each draw as gauss(1, 1, ...), which is one plus a unit normal
variate, so every segment's mean sits one standard deviation of each term
away from the typical card. The ratio of the pair does not move, because
both resistors shift alike, but every resistor simulated in res_typ_mismatch
reads about 0.5 % above its res_typ value.


6.7 Not done
------------

The following was not run:

- matching of the series connection and of the end-of-range cells, which the
  same estimate covers but no Monte Carlo run has checked,
- the scaling of the mismatch terms measured on single resistors, because it
  was taken from the R3-CMC source that the kit's model is compiled from,
- any temperature, corner or bias other than 27 C, res_typ and 0.1 V,
- gradient effects, which no model of the kit holds,
- the layout picture, which is made separately.
