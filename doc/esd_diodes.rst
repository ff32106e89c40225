=================================
Perivolt N+ diode ESD blocks
=================================

1 Function
==========

``esd_dn_sq`` and ``esd_dn_lin`` clamp an input pad to VSS through N+ to p-substrate junctions of the kit's ``dantenna`` device.
In normal operation the junctions are reverse biased and load the pad with their capacitance and leakage.
They are the first two shapes of the junction study, at an equal N+ area of about 32 µm².

2 Ports
=======

Both blocks have the same two pins on Metal3, each across the full width of the block.

.. list-table::
   :header-rows: 1
   :widths: 15 15 20 50

   * - Pin
     - Direction
     - Edge
     - Use
   * - ``PAD``
     - inout
     - top
     - N+ cathodes, to the pad and the receiver input
   * - ``VSS``
     - inout
     - bottom
     - p+ guard ring and ties, to the ground of the pad ring

3 Layout
========

Each block is an array of N+ segments inside a p+ mesh, which ties the substrate between segments and closes into a guard ring.
The table gives the segment shapes and the outline of each block.

.. list-table::
   :header-rows: 1
   :widths: 20 30 15 15 20

   * - Block
     - Segments
     - N+ area (µm²)
     - P/A (1/µm)
     - Size (µm)
   * - ``esd_dn_sq``
     - 140 squares of 0.48 µm (10 × 14)
     - 32.26
     - 8.33
     - 13.14 × 18.44
   * - ``esd_dn_lin``
     - 4 stripes of 0.48 µm × 16.67 µm
     - 32.01
     - 4.29
     - 5.94 × 19.03

Segments sit on a 1.20 µm pitch, with 0.21 µm of field between N+ and the 0.30 µm p+ tie lines.
Every junction reaches ``PAD`` through one cut of each level, Cont, Via1 and Via2.
Each square has one contact under a 0.31 µm Metal1 pad, and a Metal2 strap over each column joins the pads to the ``PAD`` bar.
The p+ mesh carries contacts at its crossings, each under a small Metal1 island, so that no VSS metal runs beside the ``PAD`` metal.
``layout/diode_array.rb`` draws both blocks from the parameters in ``cells/CELL/CELL.rb``.

4 Results
=========

The table gives the input capacitance at ``PAD`` = 1.0 V from AC analysis of the extracted netlist, C = Im(Y)/(2πf), with the wiring capacitance that extraction adds.
The figures come from ``signoff sim signoff/perivolt.toml`` on the benches ``esd_dn_sq_ac`` and ``esd_dn_lin_ac`` and from the ``pex`` check of ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Block
     - Wiring (fF)
     - tt, 10 kHz (fF)
     - tt, 1 GHz (fF)
     - ss, 10 kHz (fF)
     - ss, 1 GHz (fF)
   * - ``esd_dn_sq``
     - 10.26
     - 43.95
     - 26.44
     - 76.73
     - 22.76
   * - ``esd_dn_lin``
     - 10.78
     - 36.26
     - 24.76
     - 37.90
     - 24.74

Both blocks meet the 80 fF row at tt and ss and the 45 fF row at tt.
The card's series resistance sets an RC corner near 0.78 GHz, so the 1 GHz figure is well below the 10 kHz one.
At ss the card adds about 0.27 fF an instance through its breakdown term, which is why ``esd_dn_sq`` with 140 instances rises far more than ``esd_dn_lin`` with 4.
The leakage of both blocks, and its growth with the instance count, is given in the Perivolt design review record, section 3.

5 Limits of the models
======================

The ``dantenna`` card has no process corners and targets reverse bias only.
Forward conduction, snapback, second breakdown and ESD robustness are not modelled by ngspice, and no figure here covers them.
The per-instance leakage and capacitance are artefacts of the model card and not of the drawn junction.
