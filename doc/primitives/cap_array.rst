..
   ======================================================================
   cap_array.rst
   CapArray, the common-centroid cap_cmim array
   ======================================================================

========
CapArray
========

CapArray places square cap_cmim units of one size in a grid and shares them
out among named capacitors. Each row holds ``columns`` units of one capacitor,
and the rows of every capacitor are mirrored about the horizontal centre line,
so that each capacitor's centroid is the centre of the array. A ring of dummy
units of the same size surrounds the active rows. The cell is drawn from the
kit's SG13_dev cmim PCell, and the routing, dummy ties and guard ring are the
primitive's own.

The planned cell ``cap_array`` holds the filter's tank capacitors C1P, C2P,
C1N and C2N as 4, 6, 4 and 6 units of 2.92 um, in 20 rows of one unit with 46
dummies, and measures 48.9 x 100.62 um.

.. image:: pictures/cap_array.png


1. Layout
=========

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


2. Fields
=========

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


3. Ports
========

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


4. Cells
========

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


5. Capacitance
==============

5.1 Planned size
----------------

The schematic's tank capacitors are single cap_cmim devices of 5.9 um (C1) and
7.2 um (C2). By the kit's area and perimeter figures they are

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
     - from schematic
     - C2, 6 units (fF)
     - from schematic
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

The 2.92 um unit keeps both capacitors within 1 % of the schematic and C1,
which sets the share, within 0.25 %. The array's share is 4/10 = 0.4000,
0.62 % under the schematic's, whatever the unit.

5.2 Hand check
--------------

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

The same runs on the netlist of ``signoff extract signoff/qfilter.toml
cap_array``, made by the command above with ``--extracted
build/extracted/cap_array.spice``, are listed below. The through figure
includes the wiring's capacitance from plate to plate, and the last two
columns are each plate's capacitance to every other net, SUB included.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Capacitor
     - Through (fF)
     - Over hand
     - Top to others (fF)
     - Bottom to others (fF)
   * - c1p
     - 54.603
     - +2.97 %
     - 16.14
     - 30.33
   * - c2p
     - 81.511
     - +2.48 %
     - 16.80
     - 36.88
   * - c1n
     - 54.594
     - +2.95 %
     - 15.36
     - 29.58
   * - c2n
     - 81.502
     - +2.47 %
     - 14.32
     - 33.71

The wiring adds about 1.6 fF across C1 and 2.0 fF across C2, which lifts both
by 2.5 to 3 % over the units alone. The bottom plates carry about twice the
parasitic capacitance of the top plates, because the Metal5 plates are
larger than the top plates and lie, with the Metal4 tracks, nearer the
substrate. The c2n top plate sees about 2.5 fF less than c2p. The two c2n rows
at the centre line face each other, where every other row faces rows of other
nets.


6. Matching
===========

The kit's cap_typ_mismatch library scales each cap_cmim instance by
1 + (agauss(1, 0.01, 1) - 1)/sqrt(l w), with l w in um2. A unit of 2.92 um
therefore has a relative sigma of 0.01/2.92 = 0.342 %. For the share
r = C1/(C1 + C2) of n1 and n2 independent units of relative sigma s, the
Pelgrom estimate is

    sigma(r)/r = (1 - r) s sqrt(1/n1 + 1/n2)

which is 0.6 x 0.342 % x 0.6455 = 0.1326 % for 4 and 6 units. The
characterisation reads the draw's 0.01 and 1 and the root-area scaling from
the kit's library, and stops if the form differs. Twenty runs of the SPICE view with ngspice seeds 1 to 20 gave
the results below, made by the command of section 5.2.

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


7. Not done
===========

The following were not run.

* The hand check and Monte Carlo were run on cap_array only, not on
  cap_array_least or cap_array_most.
* No run at cap_bcs or cap_wcs, or at other temperatures.
* No Monte Carlo of the extracted netlist.
* Magic was run for capacitance only, so the wiring's series resistance is
  not known.
* No check of gradients, since the kit has no model for them.
