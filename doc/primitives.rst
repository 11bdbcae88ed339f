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
``ValueError`` naming the field and the limit before anything is drawn.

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

A square TopMetal2 spiral with a TopMetal1 underpass, feed lines to its own
guard ring and the kit's inductor marks is drawn from the centreline of its
closed-form model, which the document "Spiral model" describes with its
limits. The ports are LA, LB and SUB. The planned cell has 7.5 turns, 8 um
width, 2.1 um spacing, 330 um outer size and 20 um feed lines.

.. image:: pictures/spiral.png
