..
   ======================================================================
   mirror_array.rst
   MirrorArray section of the primitives document
   ======================================================================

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

The rppd width is fixed at 1 um, and every length is checked against the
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


4.5 Ratios by hand and in ngspice
---------------------------------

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
um2, and w and l by 3 nm each instance. The rppd card of res_typ_mismatch is
an r3_cmc model with sw_mman = 1. Its Verilog-A source in the kit varies rsh
by smm_rsh / sqrt(m L W) in percent, W by smm_w / sqrt(m L) and L by
smm_l / sqrt(m W) in um, with L and W drawn (sw_mmgeo = 0) and W including
the card's 6 nm offset. With smm_rsh = 1.5, smm_w = 0.01 and smm_l = 0.01,
one 1 um by 10 um resistor varies by 0.577 %. A unit of 10 um by 2 um varies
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
     - 0.353
     - 1.16
   * - D2
     - -0.139
     - 0.412
     - 0.353
     - 1.17
   * - D3
     - -0.120
     - 0.379
     - 0.355
     - 1.07
   * - D4
     - -0.146
     - 0.420
     - 0.355
     - 1.18

The worst quotient, 1.18, is inside the factor of 1.5. Twenty samples give a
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
