..
   ======================================================================
   resistor_pair.rst
   ResistorPair section of the primitives datasheet
   ======================================================================

====================================
ResistorPair, matched rppd resistors
====================================

ResistorPair holds two equal rppd resistors, A and B, for the filter's load
resistors R_L. Each resistor is split into equal segments of the kit's rppd
PCell (b=0), and the segments stand side by side in one row in a
common-centroid order, ABBA for two segments each and ABBA repeated for more.
Dummy segments of the same size close the row at both ends, with both ends and
the bulk on SUB, so LVS drops them as shorted devices. The segments of a
resistor are joined in parallel, which keeps the resistor equal to one
segment of the full width, or in series. The row sits inside a GuardRing, whose
port SUB is also the bulk (bn) of every segment.


1. Layout
=========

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


2. Fields
=========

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


3. Ports
========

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


4. Cells
========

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


5. Resistance
=============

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

The netlist extracted by ``signoff extract signoff/qfilter.toml
resistor_pair`` was run with the same deck by adding
``--extracted build/extracted/resistor_pair.spice`` to the command above, and
gave 535.989 ohm for both resistors. Magic extracts the segments at their
drawn size and the wiring as capacitance only (parasitics "c"), so the
extracted netlist holds no metal resistance and this run cannot differ from
the view's.


6. Matching
===========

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


7. Not done
===========

The following was not run:

- matching of the series connection and of the end-of-range cells, which the
  same estimate covers but no Monte Carlo run has checked,
- the scaling of the mismatch terms measured on single resistors, because it
  was taken from the R3-CMC source that the kit's model is compiled from,
- any temperature, corner or bias other than 27 C, res_typ and 0.1 V,
- gradient effects and the metal resistance of the tracks, which no model
  of the kit holds,
- the layout picture, which is made separately.
