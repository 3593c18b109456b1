Row template
============

Every cell of the kit is one row high and sits on the site ``lvds_site``. The numbers below live in
``lvdscells/template.py``, and the site LEF ``lef/lvds_site.lef`` is written from that module by
``python -m lvdscells.build``. The rails, ties, NWell band and BIAS track are drawn by
``lvdscells/rows.py`` in every cell, so any two cells abut in any flip.

Site and rails
--------------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - site
     - ``lvds_site``, CLASS CORE, SYMMETRY Y, 0.48 by 15.12 um
   * - cell width
     - a whole number of sites (0.48 um, the Metal2 pitch)
   * - cell height
     - 15.12 um, 36 Metal1 or Metal3 pitches of 0.42 um
   * - VSS rail
     - Metal1, 0.88 um wide, centred on y = 0
   * - VDD rail
     - Metal1, 0.88 um wide, centred on y = 15.12 um
   * - NWell band
     - y = 8.82 um to the top edge, over the full width, tied to VDD
   * - BIAS track
     - Metal5, 0.60 um wide, centred on y = 7.56 um (18 Metal5 pitches), over the full width

The BIAS track sits at mid height, so it keeps its y in a flipped row. It is a pin of every cell,
including those that draw no device on it, and it is never merged with a rail.

A rail of 0.88 um carries 0.88 mA at the kit's Metal1 limit of 1 mA/um. A cell draws at most 0.5 mA
from the rails, because a rail fed from both ends of a row then stays inside the limit. The driver's
3.5 mA loop current never returns through the rails.

Ties
----

Each cell ties its own substrate and NWell band, so the latch-up rule LU.a (20 um from P+ in NWell to
an NWell tie) holds inside every cell and no tap cell is needed for correctness.

- The substrate tie is a ``ptap`` strip from y = 0 to 0.46 um over the full width, with a contact row at
  y = 0.16 to 0.32 um under the VSS rail. Abutted and flipped cells merge their strips.
- The NWell tie is an ``ntap`` strip at y = 14.42 to 14.86 um, 0.24 um in from each side edge, so NW.e
  holds for a cell that ends a row. Its contacts are at y = 14.56 to 14.72 um, joined to the VDD rail.
- Tie diffusion reaches 0.14 um past the contact row. Magic's own DRC accepts less, but the kit's
  KLayout deck then reports Cnt.c and Cnt.g2.
- The kit's Magic output style writes nBuLay (32/0) under every NWell that holds an ntap, so the
  band carries nBuLay too. Because the band reaches both side edges, abutted bands merge. A LEF
  that is wider than its layout opens a gap that the kit's deck reports as NBL.b (1.5 um), which
  is one more reason the ``rebuilt`` check holds LEF and layout together.

Keep-outs
---------

- A well at another potential than VDD (the driver's VDDH well) keeps 1.8 um (NW.b1) from the NWell
  band, so its top is at most y = 7.02 um, and 0.9 um from every cell edge. Two such wells in abutted
  or flipped cells are then 1.8 um apart.
- ThickGateOx keeps 0.86 um (TGO.e) from the cell edges and from other ThickGateOx. The receiver's hv
  input pair starts at y = 1.3 um for this reason.
- The driver's own Metal5 supply pins keep 0.60 um from the BIAS track.

Generated views
---------------

Magic writes the LEF of each cell with ``FIXED_BBOX``, ``LEFclass CORE``, ``LEFsite lvds_site`` and
``LEFsymmetry "X Y"``, and pins on their top layer only. A net that rises from its rail to Metal2
inside the cell would then have its rail under OBS, and OpenROAD's ``check_power_grid`` reports
PSM-0039 for it on a row with Metal1 followpins. ``lvdscells/lef.py`` therefore moves the full-width
Metal1 rails into PIN VDD and PIN VSS, keeps the Metal5 track in PIN BIAS, and refuses a cell that
lacks one of them. Our rails extend 0.44 um past the bottom and top edges, half their 0.88 um
width. The kit's standard cells have 0.44 um rails that reach 0.22 um past their edges (VDD at
y = 3.56 to 4.00 um on the 3.78 um high sg13g2_inv_1 in the kit's standard-cell LEF). The build
writes every view under ``build/``, and ``make views`` copies the LEF files into ``lef/``. The
``[[rebuilt]]`` entry of ``signoff/lvds.toml`` holds the committed copies equal to the built ones.

Tests
-----

``tests/test_template.py`` holds the height on the Metal1 and Metal3 pitch, the BIAS track on the
Metal5 grid, the keep-outs and the committed site LEF to this module. ``tests/test_lef.py`` holds
every committed cell LEF to its rail and track pins, and ``tests/test_power_grid.py`` runs
``block/row_power.tcl`` on one abutted row of every cell, where ``check_power_grid`` must pass on
VDD, VSS and BIAS, and must fail on VDD with the receiver's LEF as Magic wrote it and on BIAS with
one empty site in the row. signoff's ``drc`` and ``abutment`` checks judge the drawn cells.
