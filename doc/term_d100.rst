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

The pins follow the template, with the P leg's pins below the VDD rail and the N leg's pins at the mirrored height.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 14 48

   * - Pin
     - Layer
     - Centre y (µm)
     - Track
     - Use
   * - ``INP``
     - Metal2
     - 2.10
     - P, k = 4
     - positive input, 50 Ω to ``VT``
   * - ``INN``
     - Metal2
     - 5.46
     - N, k = 4
     - negative input, 50 Ω to ``VT``
   * - ``VT``
     - Metal2
     - 2.52 and 5.04
     - P and N, k = 3
     - centre tap, one net in two pin shapes joined inside the cell
   * - ``VBN``
     - Metal3
     - 2.94
     - bias rail
     - template bias rail, not used by this cell, passed through to its neighbours
   * - ``VDD``
     - Metal1
     - 3.78
     - rail
     - NWell under the resistors
   * - ``VSS``
     - Metal1
     - 0 and 7.56
     - rails
     - substrate ties, two pieces of one port

3 Circuit and layout
====================

Each leg is a series-parallel array of eight chains in parallel, and each chain holds two ``rppd`` strips in series.
A strip is 1.47 µm wide and 0.85 µm long, with its body along x, so a leg holds 16 strips and 20.0 µm² of body.
The legs need this much body for matching, because a single 50 Ω body that fits half the NWell band misses the ±1% imbalance row (Perivolt Design Review, finding 7).

The strips lie in one row in the NWell band, and neighbouring strips share a head node.
The nodes along the row run ``INP``, middle, ``VT``, middle, ``INP`` and so on, so each chain shares its middle head and no middle node needs a wire.
A Metal2 bus on track k = 4 joins the ``INP`` nodes and one on track k = 3 joins the ``VT`` nodes.
The N leg is the P leg mirrored about the VDD rail.

Each pin is a 1.92 µm piece of its bus, the input pins at the left end and the ``VT`` pins at the right end beside the strap.
The rest of each bus is an obstruction in the LEF abstract.
With the whole 30 µm buses as pins, pin access in the global routing log of ``make demo`` took 83 s, and with the short pins it took 5 s.

The strip width is set by the VDD tap.
The PCell's SalBlock reaches 0.20 µm past the poly, and it must keep 0.20 µm from the tap's Activ (Sal.d) and its contacts (Sal.e).
The poly therefore runs from y = 1.76 µm to y = 3.23 µm.

The cell crosses one rail band, which the table below lists.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Crossing
     - Layer
     - Where
   * - ``VT`` strap
     - Metal2, 0.29 µm wide
     - over the VDD rail at the right end of the ``VT`` buses, from y = 2.42 µm to y = 5.14 µm

A block must keep TopMetal1 power stripes off the cell, because the grid's via stacks on the VDD rail would short the strap.
The demonstrator places every template cell between stripes.

4 Results
=========

The figures below come from ``signoff run signoff/perivolt.toml`` on the extracted netlist, at the corners of the specification.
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
     - 98.39
     - 105.29
     - 85 to 115
   * - Imbalance, mean ± 3σ of 30 samples (%)
     - −0.80 to 0.93
     - tt only
     - −1 to 1

The resistance is the same to the printed digit at both ends of ``VT``.
The 30 samples have σ = 0.289%.
A run of 300 samples (``signoff sim signoff/perivolt.toml term_d100_mc --corner tt --samples 300``) gave σ = 0.243% and mean ± 3σ from −0.71% to 0.74%, so the 30-sample row sits near the top of its spread.

Magic's extraction in ``signoff`` gives these capacitances on the input net.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Between
     - Capacitance (fF)
   * - ``INP`` and ``VT``
     - 5.40
   * - ``INP`` and ``VSS``
     - 1.41
   * - ``INP`` and ``VDD``
     - 1.24

Most of the ``INP`` to ``VT`` figure is the side coupling of the two buses, which run 0.22 µm apart along the leg.
The ``rppd`` model adds its own body capacitance to the NWell.

5 Area
======

The cell is 66 sites wide, 31.68 µm × 7.56 µm, or 239.5 µm².
The nearest kit figure is one ``rppd`` body of 50 Ω at the kit's shortest length, 0.5 µm.
By the model card, 260 Ω/sq over the body plus 35 Ω·µm at each end, that body is 4.0 µm wide and 2.0 µm² in area, and ngspice gives it 49.9 Ω at tt.
With its heads and implants it covers 4.36 µm × 1.72 µm, or 7.5 µm², so two legs need 15 µm² against the cell's 239.5 µm².
The difference buys matching and the row template: each leg holds ten times the single body's area, and the cell carries its own rails, taps and ``VBN``.
