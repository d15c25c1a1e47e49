Ring-continuity check
=====================

The ring-continuity check reads the built layouts of a sweep and shows that every guard ring in
them is closed around the box it guards and has the tap of its kind. It runs after
``make primitives`` for a kit, as

.. code-block:: sh

   make rings KIT=sky130
   .venv/bin/python -m ostprim check rings --kit sky130 --sweep designs/primitives_sky130.toml --build build/sky130

where both lines do the same, and in the same way for SG13G2.

Design
------

The expectation comes from the sweep, not from the layout. For every cell whose family gives the
rings it holds (``rings()`` of the guard-ring primitive), the check takes each ring's kind, the
guarded box and the ring's outer edge from the cell's parameters. The box is the extent of the
primitive that the ring guards, which ``rings()`` draws on its own to find it (Primitives, section
Guard rings). An array of such a cell holds the same rings once per column. The check then reads the cell from its GDS, flattened, and judges
each ring on its own band, the area between the outer edge and the box.

- Each loop layer of the kit, cut to the band and merged, must be one polygon with one hole, and
  the hole must hold the box. The loop layers are tap, licon, li, mcon and met1 on SKY130, and
  Activ, Cont and Metal1 on SG13G2.
- Cuts are first grown by half their least spacing and one grid step (5 nm), with chamfered
  corners. Neighbours at the least spacing then join, but a missing cut leaves a gap of two
  spacings and a cut, which stays open. Cuts on a diagonal stay apart, so a missing corner cut
  opens the loop as well. The ring draws every cut at exactly the least spacing from its
  neighbours (Primitives, section Guard rings).
- The tap in the band must have the ring's kind. A p-tap ring's tap lies wholly under the p
  implant (psdm or pSD) and nowhere in the well. An n-well ring's tap lies wholly in the well and
  nowhere under the p implant.

A ring that is missing from the layout therefore fails, and so does a ring of the wrong kind
where a ring is expected.

Reports
-------

The check prints one line per ring, naming the cell, the ring (``ring 2 of 3`` in an array, from
the left) and its kind, with either the layers found closed and the box, or the number of faults.
Each fault follows on its own indented line with its place in um, in the cell's coordinates.

.. list-table::
   :header-rows: 1

   * - fault
     - place given
   * - ``ring open on LAYER at (x, y) um``
     - the middle of each gap along a side of the box, or the middle of a corner that no piece
       turns
   * - ``ring open on LAYER: nothing drawn in its band``
     - none, the layer is absent
   * - ``ring open on LAYER: N pieces that do not join``
     - a point in each piece, where pieces overlap along a side but do not touch
   * - ``ring on LAYER has N holes in its band``
     - a point in each hole
   * - ``tap of the KIND ring outside the p implant``, ``in the well``, ``outside the well``,
       ``under the p implant``
     - a point in each offending part of the tap

.. list-table::
   :header-rows: 1

   * - exit status
     - meaning
   * - 0
     - every ring of the sweep is closed on every loop layer and has its kind
   * - 1
     - at least one fault
   * - 2
     - the check cannot run: an unknown kit, a sweep that cannot be read, a point that the
       primitive refuses (a ring that guards nothing among them), a sweep without a ring, or a
       missing or garbled GDS or a GDS without the cell

A check that cannot run prints its reason on the error stream and judges nothing, so it never
passes.

What it does not prove
----------------------

The check proves that each layer is drawn as a closed loop and that the tap is of its kind. It
does not prove that the layers overlap one another all round (each is judged alone), the ring's
resistance, its DRC, or that the guarded primitive joins its supply to the ring. That join is
held by the read-back test of the guard ring, which finds the ring's tap and every track of the
supply on one net. The well of an n-well ring is only judged where the tap lies.

Sign-off cannot see a broken ring. A ring with a gap is still one connected net, and extraction
has no substrate network, so the gap does not show in the extracted netlist either. A gap of 1 um
was cut across every ring layer of the bottom side of ``guard_ring_ref`` and of
``guard_ring_n_ref``, and the closed and the broken cells went through
``signoff run --only lvs,pex`` and ``signoff extract`` on the scratch configurations
``rings_gap_sky130`` and ``rings_gap_sg13g2`` (2026-12-23). Both broken cells passed LVS on both
kits and extracted the same devices as the closed cells. The wiring
capacitance moved by 0.1 fF at most.

.. list-table::
   :header-rows: 1

   * - extracted wiring
     - SKY130 closed
     - SKY130 with the gap
     - SG13G2 closed
     - SG13G2 with the gap
   * - ``guard_ring_ref``, whole cell
     - 34.48 fF
     - 34.48 fF
     - 50.20 fF
     - 50.20 fF
   * - ``guard_ring_n_ref``, whole cell
     - 55.59 fF
     - 55.50 fF
     - 56.12 fF
     - 56.16 fF
   * - ``guard_ring_n_ref``, VDD to the substrate
     - 20.98 fF
     - 20.88 fF
     - 5.09 fF
     - 5.13 fF

This check is therefore the only one that sees the break.

Tests
-----

``tests/test_ring_continuity.py`` builds a p-tap ring around an nmos switch and an n-well ring
around a pmos switch on both kits and plants each break in a copy of the generated GDS.

- A closed ring passes.
- One cut removed from the middle of the bottom side or of the left side, or at the corner, fails
  on that cut layer alone, at the place of the cut.
- A cut moved by two grid steps still joins, and one moved by three steps opens.
- A missing side fails on every loop layer, beside the box.
- A gap in the tap under closed metal fails on the tap alone, and a metal gap of one database unit
  fails.
- A layer left out, a stray piece in the band and a hole in the band each fail.
- A ring of the other kind, or a tap partly in the well or under the p implant, fails.
- A missing, garbled or truncated GDS, a GDS without the cell, a ring of no known kind, an outer
  edge that misses its box and an array of no cell of the sweep cannot be checked, and fail.
- On the command line a clean build exits 0 with one line per ring, and a build with one cut
  removed in the second column of an array exits 1 naming that cell, ring and place. A missing,
  garbled or renamed GDS, a garbled or absent sweep, a sweep that is not UTF-8 text, a sweep
  without a ring, a refused point, a ring that guards nothing and the kit ``nokit`` exit 2. A
  refused point and a ring that guards nothing name their cell.

``tests/test_guard_ring.py`` holds the ring's own geometry (every cut at the least spacing all
round, around five guarded blocks of each polarity on both kits), the read-back of the guarded
devices against the netlist, and the join of the ring's supply to the block's. With the vias of
the join removed, the ring and the block's supply read back as two nets.

The fault ``guard_ring_deleted`` of both sign-off configurations applies
``tests/faults/guard_ring_deleted.patch`` to a copy of the project, which stops the primitive
drawing its tap band while the guarded primitives stay. Its command ``make rings`` must then
print ``ring open on`` and fail. The fault was checked on a patched and a clean scratch copy of
the project (2026-12-23), with ``make primitives`` and then ``make rings`` for each kit. Patched,
``make rings`` reported every loop layer of all 14 rings of each kit as open and failed, each with
a line such as ``ring open on tap: nothing drawn in its band``. On the clean copy it passed on
both kits.
