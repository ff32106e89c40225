===========================================
Perivolt term_d100 differential termination
===========================================

1 Function
==========

``term_d100`` terminates a differential input in 100 Ω.
Each input, ``INP`` and ``INN``, sees 50 Ω of unsalicided p+ poly (``rppd``) to the centre tap ``VT``.
``VT`` sets the input common mode of an AC-coupled link and is driven from outside the library at 0.87 V to 0.93 V.
The cell sits on the row template of ``doc/template.rst`` and abuts the kit's standard cells.

2 Pins
======

Both legs lie in the lower half of the slot, so the input pins sit at the two ends of the cell and ``VT`` at its centre.
The table below gives each pin's shape in cell coordinates.

.. list-table::
   :header-rows: 1
   :widths: 10 10 24 18 38

   * - Pin
     - Layer
     - x (µm)
     - y (µm)
     - Use
   * - ``INP``
     - Metal4
     - 0.24 to 2.16
     - 0.50 to 2.20
     - positive input, 50 Ω to ``VT``
   * - ``INN``
     - Metal4
     - 60.24 to 62.16
     - 0.50 to 2.20
     - negative input, 50 Ω to ``VT``
   * - ``VT``
     - Metal3
     - 30.24 to 32.16
     - 2.42 to 2.62
     - centre tap on P track k = 3, reached from above through the gap between the input buses
   * - ``VBN``
     - Metal3
     - full width
     - 2.84 to 3.04
     - template bias rail, not used by this cell, passed through to its neighbours
   * - ``VDD``
     - Metal1
     - full width
     - 3.56 to 4.00
     - NWell under the resistors
   * - ``VSS``
     - Metal1
     - full width
     - −0.22 to 0.22 and 7.34 to 7.78
     - substrate ties, two pieces of one port

Each input pin is a 1.92 µm piece of its bus, and the rest of the bus is an obstruction in the LEF abstract.
The gap between the ``INP`` and ``INN`` buses is 1.92 µm, so it holds a Metal4 track at any track offset, and the router reaches ``VT`` through it.
The input pins lie on Metal4, not on the template's Metal2 pin layer, because only a bus on Metal4 carries the leg current in the lower half beside the ``VT`` bus.

3 Circuit
=========

Each leg is a series-parallel array of eight chains in parallel, and each chain holds two ``rppd`` strips in series.
A strip is 1.47 µm wide and 0.85 µm long, with its body along x, so a leg holds 16 strips and 20.0 µm² of body.
The legs need this much body for matching, because a single 50 Ω body that fits half the NWell band misses the ±1% imbalance row (Perivolt Design Review, finding 7).

4 Layout
========

The 32 strips lie in one row in the NWell band of the lower half, the ``INP`` leg on the left and the ``INN`` leg on the right.
Neighbouring strips share a head node, and the nodes run ``VT``, middle, ``INP``, middle, ``VT`` and so on from the left side.
The two strips of a chain share its middle head, so no middle node needs a wire.
The ``INN`` leg is the mirror image of the ``INP`` leg about the cell's vertical centre line, and the two legs share the ``VT`` head on that line.

The legs join inside the cell with nothing in series with one leg alone.
With ``INP`` below the VDD rail and ``INN`` above it, one leg would cross the rail once more than the other, and the least crossing that carries the leg current, 9.8 Ω of poly, puts the imbalance near −9% (Perivolt Design Review, finding 39).
Side by side, both legs see the same wiring by symmetry, and the ``VT`` bus's resistance between them splits equally.
The inputs enter at the outer ends and the legs' currents meet at the centre, so every chain's path along the two buses has the same length.
The upper half holds only the template's rail, taps and well.

The strip width is set by the VDD tap.
The PCell's SalBlock reaches 0.20 µm past the poly, and it must keep 0.20 µm from the tap's Activ (Sal.d) and its contacts (Sal.e).
The poly therefore runs from y = 1.76 µm to y = 3.23 µm.

Each ``INP`` head drops a Metal1 finger below the strips to a plate, and two rows of Via1, Via2 and Via3 cuts carry it up to the Metal4 input bus.
Each ``VT`` head carries Via1 cuts straight up to the Metal2 ``VT`` bus, and a row of Via2 ties joins that bus to a Metal3 strip above it along the whole cell.
The table below lists the wiring of the lower half.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - Layer
     - y (µm)
     - Use
   * - Metal1
     - 1.78 to 3.21
     - strip heads, 0.80 µm wide between strips and 0.44 µm at the outer ``VT`` heads
   * - Metal1
     - 0.60 to 1.56
     - input plates, 2.40 µm long, reached by the input heads' fingers from y = 1.56 µm
   * - Metal2, Metal3
     - 0.60 to 1.40
     - input pads over the plates, 2.40 µm long
   * - Metal2
     - 1.78 to 3.28
     - ``VT`` bus, 61.92 µm long
   * - Metal3
     - 2.42 to 2.62
     - ``VT`` bus, one minimum wire on P track k = 3, tied to the Metal2 bus by one row of Via2 at a 0.48 µm pitch
   * - Metal4
     - 0.50 to 2.20
     - ``INP`` and ``INN`` buses, each 30.0 µm long

The input pads keep 0.38 µm from the ``VT`` bus and the Metal1 VSS rail.
The pads are short, because the side coupling of long pads beside the bus is a large part of the input's capacitance.
The Metal3 strip is one minimum wire on a P track, so its pin stretch is the whole wire and the router's via lands on the pin alone.
It keeps 0.22 µm from ``VBN`` and clears the Metal4 input bus, which ends at y = 2.20 µm.

5 Rail bands
============

The cell holds no Via1 to Via4 and no Metal2 to Metal4 within 0.50 µm of a rail centre line, no Metal5, and nothing on TopVia1 or above.
The wiring above Metal1 lies between y = 0.50 µm and y = 3.28 µm.
No wire crosses a rail, so a block may run its power stripes across the cell anywhere.

6 Rated current
===============

The rated case holds ``INP`` at ``VT`` + 0.15 V and ``INN`` at ``VT`` − 0.15 V.
Each leg then carries 3.05 mA, the joint between the legs carries the same current, and the ``VT`` pin carries none.
A chain carries one eighth of the leg current, 0.38 mA, and a head shared by two chains 0.76 mA.
The generator ``cells/term_d100/term_d100.rb`` holds the 3.05 mA as a constant, reads the kit's densities by layer name from ``sg13g2_tech.lef`` (DCCURRENTDENSITY AVERAGE), computes the current in each conductor and refuses to draw a width or a cut count under its rating.
A bus of two metals counts both widths only where its ties can carry the upper metal's share, and the Metal2 of the ``VT`` bus alone, 1.50 µm, would carry 3.00 mA.

The table below lists every conductor on the current path with its rated-case current.
The kit rates Metal1 at 1 mA/µm, Metal2 to Metal5 at 2 mA/µm and Via1 to Via4 at 0.4 mA a cut.
The contact layer has no rating in the kit's LEF, so the strip heads' contacts are not checked.

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 12 16 14

   * - Conductor
     - Layer
     - Width or cuts
     - Current (mA)
     - Density
     - Share of rating
   * - Input head
     - Metal1
     - 0.80 µm
     - 0.76
     - 0.95 mA/µm
     - 95%
   * - Input plate
     - Metal1
     - 0.96 µm
     - 0.76
     - 0.79 mA/µm
     - 79%
   * - Input cuts
     - Via1, Via2, Via3
     - 10 cuts each
     - 0.76
     - 0.076 mA a cut
     - 19%
   * - Input pads
     - Metal2, Metal3
     - 0.80 µm each
     - 0.76
     - 0.95 mA/µm
     - 48%
   * - Input bus and pin stretch
     - Metal4
     - 1.70 µm
     - 3.05
     - 1.79 mA/µm
     - 90%
   * - Middle head
     - Metal1
     - 1.43 µm
     - 0.38
     - 0.27 mA/µm
     - 27%
   * - Outer ``VT`` head
     - Metal1
     - 0.44 µm
     - 0.38
     - 0.87 mA/µm
     - 87%
   * - Outer ``VT`` head cuts
     - Via1
     - 3 cuts
     - 0.38
     - 0.13 mA a cut
     - 32%
   * - ``VT`` head
     - Metal1
     - 0.80 µm
     - 0.76
     - 0.95 mA/µm
     - 95%
   * - ``VT`` head cuts
     - Via1
     - 6 cuts
     - 0.76
     - 0.13 mA a cut
     - 32%
   * - ``VT`` bus, first stretch
     - Metal2 and Metal3
     - 1.50 + 0.20 µm, 15 ties
     - 0.38
     - 0.22 mA/µm
     - 11%
   * - ``VT`` bus, second stretch
     - Metal2 and Metal3
     - 1.50 + 0.20 µm, 16 ties
     - 1.14
     - 0.67 mA/µm
     - 34%
   * - ``VT`` bus, third stretch
     - Metal2 and Metal3
     - 1.50 + 0.20 µm, 16 ties
     - 1.91
     - 1.12 mA/µm
     - 56%
   * - Joint across the centre line
     - Metal2 and Metal3
     - 1.50 + 0.20 µm, 32 ties
     - 3.05
     - 1.79 mA/µm
     - 90%
   * - ``VT`` pin stretch
     - Metal3
     - 0.20 µm
     - 0
     - none
     - 0%

The joint also runs through the shared ``VT`` head's Metal1, which the table leaves out.
``tests/test_rating.py`` rebuilds the cell with the input bus 0.01 µm under its least width, with one Via1 cut on a shared ``VT`` head, and with the ``VT`` bus untied, and each is refused.

7 Hand check
============

A strip is 197.2 Ω at tt by the ``rppd`` card, 260 Ω/sq over 0.85 µm by 1.476 µm (the model's width growth added) and 35 Ω·µm at each end.
A chain is 394.3 Ω and eight chains in parallel 49.3 Ω, so 0.15 V drives 3.04 mA through a bare leg.
The rated 3.05 mA is that figure rounded up.
The extracted cell measures about 2.3 Ω a leg above the hand figure, which is its wiring, so ``term_d100_dc`` measures a little less than the rated current in the rated case.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - Rating
   * - Leg current in the rated case, ``ileg_ma`` (mA)
     - 2.906
     - 2.716
     - 3.05

A corner of lower resistance than those of this release raises the leg current above 3.05 mA, and the input and ``VT`` heads, at 95% of the Metal1 rating, have the least margin for it.

8 Results
=========

The figures below come from ``signoff run signoff/perivolt.toml`` on the netlist extracted with wire resistance, at the corners of the specification.
The resistance bench drives 1 mA across the pair with ``VT`` at 0.87 V and again at 0.93 V.
The imbalance bench drives 1 mA into each leg with ``VT`` at 0.9 V and takes 100 (R_P − R_N)/(R_P + R_N) from each mismatch sample.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - tt
     - ss
     - Limit
   * - Differential resistance (Ω)
     - 103.25
     - 110.44
     - 85 to 115
   * - Imbalance, mean ± 3σ of 30 samples (%)
     - −0.59 to 0.59
     - tt only
     - −1 to 1

The resistance is the same to the printed digit at both ends of ``VT``.
The 30 samples have σ = 0.197% and a mean of 0.0003%.
Without mismatch (``signoff sim signoff/perivolt.toml term_d100_mc --corner tt --samples 0``) the imbalance is −0.00002%, so the mirrored wiring leaves no systematic part.
A run of 300 samples (``signoff sim signoff/perivolt.toml term_d100_mc --corner tt --samples 300``) gave σ = 0.227% and mean ± 3σ from −0.68% to 0.68%.

Magic's extraction in ``signoff`` gives these capacitances on the input net, summed over the net's resistor nodes.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Between
     - Capacitance (fF)
   * - ``INP`` and ``VSS``
     - 4.56
   * - ``INP`` and ``VT``
     - 3.99
   * - ``INP`` and ``VDD``
     - 1.49
   * - ``INP`` and its leg's middle nodes
     - 0.88
   * - ``INP`` and ``VBN``
     - 0.13
   * - ``INP`` and ``INN``
     - 0.07

Most of it comes from the Metal4 bus over the substrate and the ``VT`` bus, and from the sides of the input pads.
The ``rppd`` model adds its own body capacitance to the NWell.

9 Area
======

The cell is 130 sites wide, 62.40 µm × 7.56 µm, or 471.7 µm², against 239.5 µm² when the legs lay in the two halves.
The legs side by side double the width, and the upper half holds only the template.
The nearest kit figure is one ``rppd`` body of 50 Ω at the kit's shortest length, 0.5 µm.
By the model card that body is 4.0 µm wide and 2.0 µm² in area, and ngspice gives it 49.9 Ω at tt.
With its heads and implants it covers 4.36 µm × 1.72 µm, or 7.5 µm², so two legs need 15 µm² against the cell's 471.7 µm².
The difference buys matching, the rated current and the row template.
Each leg holds ten times the single body's area, its wiring carries 3.05 mA, and the cell carries its own rails, taps and ``VBN``.

10 Use in a block
=================

A block routes ``INP`` and ``INN`` from the pads with wires rated for 3.05 mA, 1.53 µm or more on Metal2 to Metal5.
The demonstrator does not do so yet, and ``signoff/pending`` records why under ``plan:block:rated_inputs``.
The router reaches ``VT`` through the gap between the input buses, and the cell needs no keep-out for power stripes.

The common-mode case is information only and is not a rating.
With both inputs 0.15 V on the same side of ``VT``, the ``VT`` pin carries both legs, 6.1 mA at the rated figure and 5.73 mA at tt on the extracted netlist.
The 0.20 µm Metal3 pin stretch then carries up to 3.05 mA each way until the Via2 ties hand it to the Metal2 bus, 15 mA/µm against the kit's 2 mA/µm.
A block that drives ``VT`` with a DC common-mode current sizes its ``VT`` route and the via onto the pin for 6.1 mA.
