=====================
Perivolt row template
=====================

1 Purpose
=========

The receiver-side cells ``term_d100``, ``bias_ref``, ``rx_cml`` and ``cml2cmos`` share one double-height row template in IHP SG13G2.
Channels stack on it, and the cells place and route beside the kit's standard cells.
This datasheet restates the template numbers of Perivolt Architecture, section 2, and describes what the template draws.
``layout/template.mk`` holds the numbers as Make variables, one a line.
``layout/template.rb`` reads them for the cell scripts and draws the parts that every row cell shares, and ``perivolt/template.py`` reads them for the Python checks.
The top Makefile and the demonstrator's ``config.mk`` include the file directly.
Kit rule values come from the kit's own rule table, which ``Perivolt::Kit.rule`` reads by the names that the kit's decks use.
``term_d100``, ``bias_ref`` and ``rx_cml`` are drawn on it.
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
     - bias rail, 0.20 µm wide, full width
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
Each signal pin is centred on a signal track, so the router reaches it with a Via2 from a Metal3 track.
``VBN`` is a pin that reaches both sides of the cell.
Abutted cells share it, and the router can still reach it.
A 0.20 µm ``VBN`` leaves 0.22 µm to a minimum Metal3 wire on track k = 3, over the 0.21 µm Metal3 spacing.

5 Bands
=======

Devices and upper metal keep to these bands.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Band
     - Extent
   * - NMOS Activ
     - 0.40 µm to 1.43 µm from each VSS rail centre
   * - NMOS gates
     - 0.48 µm to 1.43 µm from each VSS rail centre
   * - PMOS devices and resistors
     - inside the NWell band
   * - Rail bands
     - Via1 to Via4 and Metal2 to Metal4 keep 0.50 µm clear of each rail centre line, and Metal5 keeps 0.60 µm
   * - Upper layers
     - TopVia1 and above stay out of the cell

The NMOS band ends 0.31 µm short of the NWell, which keeps the NWell spacing and leaves room for a kit-style tap.
An NMOS gate keeps 0.30 µm from the tap's pSD (pSD.j), and that pSD ends 0.18 µm from the rail centre, so gates start 0.48 µm from it.
Only source and drain Activ reaches the band's near edge at 0.40 µm.
``bias_ref`` draws such Activ tabs on its dummy devices, so the kit's DRC and the abutment check see NMOS Activ at both band edges.
No metal or via from Via1 up crosses a rail band, so a cell sits anywhere under the platform's power grid.
A net that joins the two halves of a slot crosses under the VDD rail in GatPoly if it is a gate net, or in a kit resistor device if it carries current.
``python -m perivolt.railband`` reads each row cell's GDS and fails on any shape in a rail band, and ``tests/test_railband.py`` runs it on every row cell in ``make test``.
A resistor's or PMOS's pSD and EXTBlock keep 0.47 µm inside each cell side.
The pSD of ``sg13g2_decap_4`` reaches 0.16 µm past its left side and that of ``sg13g2_dfrbp_1`` 0.08 µm past its right side, and pSD.b and EXTB.c ask for 0.31 µm.

The kit's DRC deck derives a buried N layer under the NWell band, from y = 2.74 µm to y = 4.82 µm and 0.76 µm in from each side, and removes it under a resistor's RES layer.
A resistor body that ends inside that region leaves slivers that fail NBL.a and NBL.b, so ``bias_ref`` lets its inner ``rsil`` strip cross the region's edge and keeps its outer strip wholly outside it.
The ``rppd`` PCell draws no RES, so an ``rppd`` body may lie across the region.

6 Drawn template
================

``Perivolt::Template.draw`` draws the shared parts of a row cell of a given number of sites, and the cell script then draws only its own devices and signal pins.
The table lists what it draws.

.. list-table::
   :header-rows: 1
   :widths: 25 30 45

   * - Part
     - Layers
     - Extent
   * - VSS rails
     - Metal1, with pin and label
     - 0.44 µm wide on y = 0 and y = 7.56 µm, full width, labelled ``VSS`` twice
   * - VDD rail
     - Metal1, with pin and label
     - 0.44 µm wide on y = 3.78 µm, full width
   * - NWell band
     - NWell
     - y = 1.74 µm to y = 5.82 µm, 0.24 µm past each side
   * - Substrate ties
     - Activ, pSD, Cont
     - Activ at rail y ± 0.15 µm over the full width, pSD from −0.07 µm to the width + 0.07 µm at rail y ± 0.18 µm
   * - NWell tie
     - Activ, Cont
     - Activ at 3.78 µm ± 0.15 µm over the full width, inside the NWell
   * - Tie contacts
     - Cont
     - one 0.16 µm contact a site on each rail, at x = 0.16 + 0.48·n µm
   * - ``VBN``
     - Metal3, with pin and label
     - 0.20 µm wide on y = 2.94 µm, full width
   * - Outline
     - prBoundary (189/4)
     - 0 to the width, 0 to 7.56 µm

The taps copy the kit cells' pattern.
With rail contacts on a 0.36 µm pitch, the abutment check against kit cells found CntB and Cnt.b errors, and the kit's one contact a site passed (Perivolt Design Review, finding 15).
The two VSS rails are two pieces of one port, which the level above joins, so ``signoff`` is told ``joined = ["VSS"]``.

The LEF abstract of a row cell is written by Magic from the GDS with ``layout/write_lef.tcl``.
Magic reads the outline as the cell's fixed bounding box, and the abstract takes class CORE, site ``PerivoltSlot`` and symmetry X Y.
The ports, their order and their uses come from the ``*.PININFO`` line of the cell's schematic.

7 Use in a block
================

A block places template cells on rows of ``PerivoltSlot``, which start on the kit's R0 rows, so every slot has VSS at its lower edge.
The demonstrator in ``demo/`` is the reference use, and it supplies the settings below (Perivolt Architecture, section 2).

.. list-table::
   :header-rows: 1
   :widths: 24 36 40

   * - Setting
     - Value in the demonstrator
     - Reason
   * - ``ADDITIONAL_SITES``
     - ``PerivoltSlot``, from ``layout/template.mk``
     - adds the project's site to the OpenROAD-flow-scripts rows
   * - ``CORE_AREA``
     - lower edge on a whole slot, height a whole number of slots
     - the floorplan moves the core's lower edge to a multiple of 7.56 µm once the site is added
   * - ``MAKE_TRACKS``
     - ``demo/make_tracks.tcl``, 0.42 µm y pitch and offset 0 on Metal1 and Metal3
     - the flow's own ``make_tracks.tcl`` uses a 0.48 µm pitch
   * - ``POST_FLOORPLAN_TCL``
     - ``demo/place_rows.tcl``, each template cell R0 and FIRM on an even slot, on a TopMetal1 stripe
     - puts each kind of row cell under a VDD and a VSS stripe, before the grid is built
   * - ``PDN_TCL``
     - not set, so the platform's own ``pdn.tcl`` builds the grid
     - a row cell sits in a block as a kit cell does
   * - ``PRE_GLOBAL_ROUTE_TCL``
     - ``demo/analog_nets.tcl``, dont_touch on the nets at the template cells' ``INP``, ``INN``, ``VT``, ``VBN``, ``IOUT``, ``A``, ``A_N``, ``Y`` and ``Y_N`` pins
     - the repair step after global routing stops with RSZ-0074 on a net that ends on two pins of one cell

``make_tracks`` adds its pattern to an existing grid, so the demonstrator's script destroys the platform's Metal1 and Metal3 grids before it makes its own.
The ``PerivoltSlot`` rows alternate R0 and MX like the kit's rows, so only every other slot is an R0 slot, and the placement script refuses an odd one.
``config.mk`` exports the template's site names, site width and track layers and pitch, which the Tcl hooks read from the environment.

7.1 Power grid
--------------

The platform's grid has TopMetal1 stripes across the rows and TopMetal2 stripes along them, both 2.2 µm wide at a pitch of 75.6 µm.
The first stripe's centre lies 13.6 µm from the core's left or lower edge, and VSS and VDD follow in turn every 37.8 µm.
Under each TopMetal1 stripe the grid drops a via stack from TopMetal1 to every Metal1 rail of its own net.
OpenROAD's grid generator does not look inside the cells, so only the rail bands of section 5 keep a stack clear of a cell's own metal.

The demonstrator's core runs from x = 20.16 µm to x = 131.04 µm and holds three TopMetal1 stripes, given here by their centre x.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Stripe
     - Net
     - Centre x (µm)
   * - 0
     - VSS
     - 33.76
   * - 1
     - VDD
     - 71.56
   * - 2
     - VSS
     - 109.36

7.2 Placement under the stripes
-------------------------------

The placement script reads the TopMetal1 stripes from the grid script that the flow runs.
It runs that script in a child interpreter whose grid commands only keep their arguments, so the placement follows the platform's values without a copy of them.
Each cell puts a given point, its centre unless told otherwise, on the centre line of a given stripe and moves back inside the core where it would leave it.
The script stops the flow when a kind of row cell lies under no stripe of one of the two nets.

The table gives the place of each row cell and the stripes over it.

.. list-table::
   :header-rows: 1
   :widths: 18 16 10 24 32

   * - Instance
     - Cell
     - Slot
     - x (µm)
     - Stripes over it
   * - ``data_term``
     - ``term_d100``
     - 4
     - 20.16 to 82.56
     - 0 (VSS) and 1 (VDD)
   * - ``data_rx``
     - ``rx_cml``
     - 4
     - 89.76 to 129.12
     - 2 (VSS)
   * - ``bias``
     - ``bias_ref``
     - 6
     - 20.16 to 126.72
     - 0 (VSS), 1 (VDD) and 2 (VSS)
   * - ``clock_term``
     - ``term_d100``
     - 8
     - 68.64 to 131.04
     - 1 (VDD) and 2 (VSS)
   * - ``clock_rx``
     - ``rx_cml``
     - 10
     - 43.68 to 83.04
     - 1 (VDD)

``bias_ref`` is wider than the 75.6 µm pitch and always lies under stripes of both nets.
A ``term_d100``, 62.4 µm wide, takes both nets in one instance where it covers two neighbouring stripes.
An ``rx_cml``, 39.36 µm wide, is placed under one stripe, so the two ``rx_cml`` take one net each.
``clock_rx`` puts x = 28.04 µm of the cell on the VDD stripe, over its crossings of the VDD rail, so the block's ``routed`` check sees a via stack there.
The two ``term_d100`` sit with the stripes at different points of the cell.

``tests/test_routed.py`` reads the routed block's database in ``openroad -python`` with ``perivolt/stripes.py``.
It fails unless each kind of row cell overlaps a TopMetal1 stripe of VDD and one of VSS, in one instance or across its instances.
``tests/test_stripes.py`` runs the same check on small blocks.
A kind under one net only, a cell that only abuts a stripe, a ring in place of a stripe, an unplaced cell, a missing block and a database without a block must fail.
