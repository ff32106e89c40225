=====================
Perivolt row template
=====================

1 Purpose
=========

The receiver-side cells ``term_d100``, ``bias_ref``, ``rx_cml`` and ``cml2cmos`` share one double-height row template in IHP SG13G2.
Channels stack on it, and the cells place and route beside the kit's standard cells.
This datasheet restates the template numbers of Perivolt Architecture, section 2.
``layout/template.rb`` holds the numbers that cell scripts read.
No template cell is drawn in this release yet.
The ESD cells are blocks and do not use the template.

2 Site and rows
===============

Two kit rows form one template slot, an R0 row below and an MX row above.
The slot therefore has VSS at both edges and VDD on its centre line.
The P half of a differential cell is drawn in the lower row, and the N half is its mirror image in the upper row.

The site and its rows have these numbers.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Site name
     - ``PerivoltSlot``
   * - Site class and symmetry
     - CORE, X Y
   * - Site width
     - 0.48 µm
   * - Cell height and channel pitch
     - 7.56 µm
   * - Kit ``CoreSite`` row height
     - 3.78 µm
   * - Cell width
     - a whole number of sites

The site is the project's own.
On the kit's ``CoreSite``, OpenROAD's detailed placer put double-height cells on odd row pairs, with their VSS edges on VDD rails, and the flow's grid check failed.
On ``PerivoltSlot`` rows every cell landed on an even pair and the check passed (Perivolt Architecture, section 2).
Because the site is not the kit's, ``signoff`` is given kit neighbours for the abutment check through ``library.abuts``.

3 Rails and wells
=================

The rails run the full cell width on Metal1 and sit at these heights.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Rail layer
     - Metal1
   * - Rail width
     - 0.44 µm
   * - VSS rail centres
     - y = 0 and y = 7.56 µm
   * - VDD rail centre
     - y = 3.78 µm
   * - NWell band
     - y = 1.74 µm to y = 5.82 µm
   * - NWell past each cell side
     - 0.24 µm

Every cell ties the substrate under both VSS rails and the NWell under the VDD rail, so rows need no tap cell.
The NWell band equals the union of the kit's wells in an R0 row and the MX row above it.
Kit cells therefore abut a template cell without well spacing faults.

4 Tracks and pins
=================

Metal1 and Metal3 share one routing grid, counted from the cell's lower edge.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Track layers
     - Metal1 and Metal3
   * - Track y pitch
     - 0.42 µm
   * - Tracks a slot
     - 18

Metal3 tracks have fixed uses, given here by their centre y.
P signal track k lies k pitches below the centre line, and each N signal track is its mirror about the centre line.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Track
     - y (µm)
     - Use
   * - ``VBN``
     - 2.94
     - bias rail, 0.30 µm wide, full width
   * - Reserved
     - 4.62
     - mirror of ``VBN``, kept free for a second bias rail
   * - P signal, k = 3 to 7
     - 2.52, 2.10, 1.68, 1.26, 0.84
     - P half signals
   * - N signal, k = 3 to 7
     - 5.04, 5.46, 5.88, 6.30, 6.72
     - N half signals, mirror of each P track

Signal pins are on Metal2, with P pins below the centre line and N pins at the mirrored y.
``VBN`` is a pin that reaches both sides of the cell.
Abutted cells share it, and the router can still reach it.

5 Bands
=======

Devices and upper metal keep to these bands.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Band
     - Extent
   * - NMOS devices
     - 0.40 µm to 1.43 µm from each VSS rail centre
   * - PMOS devices and resistors
     - inside the NWell band
   * - Rail bands
     - Metal2 to Metal5 keep 0.50 µm clear of each rail centre line

The NMOS band ends 0.31 µm short of the NWell, which keeps the NWell spacing and leaves room for a kit-style tap.
A cell may cross a rail band only where its own datasheet lists the crossing.

6 Use in a block
================

A block places template cells on rows of ``PerivoltSlot``, which start on the kit's R0 rows, so every slot has VSS at its lower edge.
It supplies the settings below (Perivolt Architecture, section 2).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Setting
     - Value
     - Reason
   * - ``ADDITIONAL_SITES``
     - ``PerivoltSlot``
     - adds the project's site to the OpenROAD-flow-scripts rows
   * - ``MAKE_TRACKS``
     - 0.42 µm y pitch on Metal1 and Metal3
     - the flow's own ``make_tracks.tcl`` uses a 0.48 µm pitch
   * - Placement
     - template cells between TopMetal1 stripes
     - keeps power via stacks off the cells

The block's power grid drops via stacks from Metal1 to TopMetal1 on every rail under each TopMetal1 stripe.
OpenROAD's grid generator does not look inside standard cells.
The rail bands keep those stacks clear of ``VBN`` and of signal metal.
