==============================
Perivolt rx_cml input buffer
==============================

1 Function
==========

``rx_cml`` is the first stage of a Perivolt receiver channel.
It is a current-mode buffer with an NMOS input pair, ``rppd`` loads to VDD and a tail current set by the bias rail ``VBN``.
It takes the terminated differential input on ``A`` and ``A_N`` and drives ``Y`` and ``Y_N`` with a reduced swing below VDD.
``Y`` follows ``A`` and ``Y_N`` follows ``A_N``.
The outputs feed only ``cml2cmos`` and never a kit cell, whose input would not read their low level as a 0.
The inputs are legal only as a complementary pair, and the input common mode is the termination's ``VT``, from 0.87 V to 0.93 V, with at most 300 mV peak to peak on each leg.
The swing row and the output levels of section 10 hold only with the full 300 mV on each leg.
The buffer does not limit at ss, so a smaller input gives a smaller swing, and ±100 mV on each leg fails the swing row there.
The cell sits on the row template of ``doc/template.rst`` beside ``term_d100`` and takes its tail bias from ``bias_ref``.

2 Pins
======

The P half holds ``A`` and ``Y_N`` below the VDD rail, and the N half holds ``A_N`` and ``Y`` at the mirrored heights.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 14 48

   * - Pin
     - Layer
     - Centre y (µm)
     - Track
     - Use
   * - ``A``
     - Metal2
     - 1.68
     - P, k = 5
     - positive input
   * - ``A_N``
     - Metal2
     - 5.88
     - N, k = 5
     - negative input
   * - ``Y_N``
     - Metal2
     - 0.84
     - P, k = 7
     - negative output, follows ``A_N``
   * - ``Y``
     - Metal2
     - 6.72
     - N, k = 7
     - positive output, follows ``A``
   * - ``VBN``
     - Metal3
     - 2.94
     - bias rail
     - tail bias from ``bias_ref``
   * - ``VDD``
     - Metal1
     - 3.78
     - rail
     - supply, load resistors and NWell
   * - ``VSS``
     - Metal1
     - 0 and 7.56
     - rails
     - ground and substrate ties, two pieces of one port

3 Circuit
=========

The pair steers the tail current into one load or the other.
The tail is two copies of the ``bias_ref`` diode M1 at its length of 3.5 µm, so it carries twice the reference current.
Each half drains into a tail node of its own, ``TAIL`` under XMA and ``TAIL_N`` under XMB, and the resistor XRT joins the two.
The devices are listed below as in ``cells/rx_cml/rx_cml.spice``.

.. list-table::
   :header-rows: 1
   :widths: 12 18 16 16 38

   * - Device
     - Kit device
     - W (µm)
     - L (µm)
     - Role
   * - XMA, XMB
     - ``sg13_lv_nmos``
     - 4.75, 5 fingers each
     - 0.5
     - input pair
   * - XRA, XRB
     - ``rppd``
     - 1.0
     - 14
     - loads, 3.67 kΩ each at tt and 25 °C
   * - XMTA, XMTB
     - ``sg13_lv_nmos``
     - 7.6, 8 fingers each
     - 3.5
     - tail, one half in each NMOS band
   * - XRT
     - ``rppd``
     - 10
     - 0.9
     - joins ``TAIL`` and ``TAIL_N`` under the VDD rail

The pair is larger than the 4/0.4 µm that the Perivolt Design Review found for the offset row (finding 4), which leaves margin on the offset row while the input capacitance stays well inside its own.
XRT is symmetric source degeneration.
No current flows in it while the pair is balanced, and at full switching it carries half the tail current, which drops 1.7 mV across it at tt.

4 Layout
========

The cell is 82 sites wide, 39.36 µm × 7.56 µm, or 297.6 µm².
The lower half holds, from the left, a dummy, XMA, a dummy, the tail half XMTA and the load XRA, and the upper half is its mirror image about the VDD rail.
Each side of the pair has an all-VSS dummy of the pair's length, so both pair devices see the same neighbours.
The outputs, the tail and the inputs run on Metal2 buses on the P tracks and their mirrors.
XRT lies in the NWell band beside the loads, with its body centred on the VDD rail and four Metal2 risers from each head down to the ``TAIL`` or ``TAIL_N`` bus.
``VBN`` reaches the lower tail half from the Metal3 rail through one Via2 below the rail band.
A GatPoly strip from the lower tail strap carries it under the VDD rail to the upper tail strap.

No metal or via of the cell enters a rail band, and ``python -m perivolt.railband rx_cml`` passes.
The cell crosses the VDD rail twice, below the Metal1 rail, as the table lists.

.. list-table::
   :header-rows: 1
   :widths: 18 24 22 36

   * - Net
     - Layer or device
     - Where
     - Resistance
   * - ``TAIL`` to ``TAIL_N``
     - XRT, ``rppd`` 10 µm × 0.9 µm
     - x = 17.28 µm to 27.28 µm
     - 30.4 Ω at tt and 25 °C and 32.6 Ω at ss and 125 °C, by the kit's card for the extracted device (``perivolt/resistor.py``)
   * - ``VBN``
     - GatPoly, 0.30 µm wide
     - x = 28.86 µm to 29.16 µm
     - about 97 Ω by hand, 4.14 µm between the straps at the 7 Ω/sq of the kit's ``rsil`` card, extracted as a short

The VDD tap leaves out its Activ and contacts over each crossing.
The gap reaches 0.40 µm past each side of XRT's body, its SalBlock overhang and Sal.d, and 0.07 µm past each side of the GatPoly strip (Gat.d).
The GatPoly strip carries no DC current.

5 Results
=========

The figures below come from ``signoff run signoff/perivolt.toml`` on the netlists extracted with resistance, at the corners of the specification.
The tt corner runs at 1.20 V and 25 °C, and the ss corner at 1.08 V and 125 °C with the kit's ``wcs`` resistor and capacitor sections.
Every bench takes ``VBN`` from the extracted ``bias_ref`` on a supply of its own, with a second ``rx_cml`` on ``VBN`` as in the demonstrator.
Each bench runs with the inputs' common mode at both ends of ``VT``, 0.87 V and 0.93 V.
The swing bench sets the inputs to ``VT`` ± 150 mV in both orders and takes the difference of ``Y`` − ``Y_N``.
The capacitance bench drives one input with an AC signal at 1 GHz, holds the other, and loads each output with 10 fF.
The offset bench sweeps the differential input and finds where ``Y`` equals ``Y_N`` at each end, and gives the row the end that lies farther from zero in each sample.

The table gives each row at both corners, with the figure at ``VT`` = 0.87 V first.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - tt, 1.20 V, 25 °C
     - ss, 1.08 V, 125 °C
     - Limit
   * - Differential swing (V peak to peak)
     - 0.764, 0.768
     - 0.601, 0.605
     - 0.5 to 0.9
   * - Supply current (µA)
     - 109.8, 110.7
     - 83.0, 84.1
     - at most 500
   * - Input capacitance of ``A`` at 1 GHz (fF)
     - 16.20, 15.97
     - 16.75, 15.85
     - at most 25
   * - Input capacitance of ``A_N`` at 1 GHz (fF)
     - 16.19, 15.96
     - 16.74, 15.84
     - at most 25
   * - Input offset, mean ± 3σ of 60 samples (mV)
     - −10.91 to 12.16
     - tt only
     - −15 to 15

The same capacitance bench prints the small-signal gain and bandwidth from ``A``, ``A_N`` to ``Y``, ``Y_N`` into the 10 fF loads, again at 0.87 V first.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt, 1.20 V, 25 °C
     - ss, 1.08 V, 125 °C
   * - Differential gain at 1 MHz (dB)
     - 4.62, 4.63
     - 1.89, 1.96
   * - −3 dB bandwidth (GHz)
     - 3.13, 3.15
     - 2.95, 2.96

The offset samples have σ = 3.84 mV, and the two ends of ``VT`` move each sample's offset by less than 0.02 mV.
Each sample's draws follow the order of the devices in the extracted netlist, so a redraw that reorders them gives every sample other draws, and the σ of 60 samples moves with them.
The gain at ss is low because the pair carries 23% less current there while its input range stays the same, but the full 300 mV input still switches most of the tail to one side.

6 Timing
========

``lib/perivolt_tt.lib`` and ``lib/perivolt_ss.lib`` hold the cell's timing, written by ``perivolt/liberty.py`` (``make lib``) from ngspice runs on the netlist extracted with resistance, with the same bias fixture as the benches.
The tables span input slews of 10 ps to 300 ps and loads of 2 fF to 60 fF on a 10 × 10 grid, the same load on both outputs.
Delays are taken at 50% of each signal's own swing and slews from 20% to 80%, so a timer must use the library's thresholds.
The tables below are excerpts of the ``A`` to ``Y`` arc, whose ``A_N`` to ``Y`` twin is the same event.

At 10 fF the delay changes little with input slew.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Input slew (ps)
     - Rise delay tt (ps)
     - Fall delay tt (ps)
     - Rise delay ss (ps)
     - Fall delay ss (ps)
   * - 10
     - 55.6
     - 52.3
     - 66.2
     - 62.4
   * - 45
     - 55.4
     - 55.1
     - 65.7
     - 66.3
   * - 140
     - 59.7
     - 70.0
     - 69.2
     - 86.5
   * - 300
     - 61.8
     - 74.4
     - 66.2
     - 94.9

At 45 ps of input slew the load sets the delay and the output slew.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Load (fF)
     - Rise delay tt (ps)
     - Rise slew tt (ps)
     - Rise delay ss (ps)
     - Rise slew ss (ps)
   * - 2
     - 37.6
     - 55.4
     - 44.3
     - 55.6
   * - 10
     - 55.4
     - 87.1
     - 65.7
     - 93.0
   * - 29
     - 102.0
     - 175.6
     - 118.7
     - 195.6
   * - 60
     - 179.2
     - 329.9
     - 204.9
     - 365.5

The Liberty pin capacitance of ``A`` and ``A_N`` is 21.5 fF at tt and 20.5 fF at ss.
It is the charge over the full 300 mV input swing, which includes the Miller charge as the outputs swing, and it is larger than the small-signal figure of the row at 1 GHz.
The static supply current is the cell's leakage in the Liberty view, 110.3 µA at tt and 83.6 µA at ss.
On the drawing before XRT, the netlist extracted with resistance moved the delays by −0.7% to +0.9% and the slews by −3.0% to +0.7% against the capacitance-only netlist, over both corners.
``cells/rx_cml/rx_cml.v`` is generated from the tt library by ``perivolt/verilog.py``, and its ``specify`` delays are the entries at 45 ps and 10 fF.
The model drives X on both outputs unless ``A`` and ``A_N`` are a complementary 0 and 1, the legal pair of the cell's entry in ``signoff/perivolt.toml``, and its ports follow the schematic's ``.subckt`` line.
``signoff run`` re-simulates the tables in its ``arcs`` check and the function in its ``logic`` check, through the same fixture.

7 Power
=======

The cell draws the same supply current whether it switches or not, so its switching energy from the supply is near zero.
A timer adds ½·C·VDD² for each output transition as switching power, and both outputs switch in every event.
Each output's ``rise_power`` and ``fall_power`` table therefore holds half of the event's supply energy beyond the static current, less ½·C·VDD² of its own load.
A timer's total for the cell then equals its static power, as the supply does.

``make power`` runs ``python -m perivolt.power``, which sets both inputs toggling once every 1 ns in OpenSTA's ``report_power`` on the committed Liberty views and compares the total with the average supply power of the extracted cell in ngspice over the same input.
Each point must hold within 10%, and ``make test`` fails otherwise.
``reports/power.rst`` gives the four points, with the timer's internal, switching and leakage parts beside the ngspice figure.

``arcs`` in ``signoff run`` compares each output pin's ``rise_power`` plus ``fall_power`` with its own ngspice figure, the energy from the supplies less leakage and the load's C·VDD² where the supplies charge it.
At 2 fF on ``Y`` at tt it reads −2.881 fJ in the table and −5.75 fJ in ngspice, twice the table's figure, and the item passed.

8 Hand check
============

With the tail switched fully to one side, one output sits at VDD and the other one tail current times one load below it.
The differential swing is then twice the tail current times the load.
The tail is two copies of the ``bias_ref`` diode, so it carries twice the reference current, 111.7 µA at tt from the 55.84 µA of ``bias_ref_current`` at 25 °C.
Each load is 3666 Ω at tt and 25 °C by the ``rppd`` card (260 Ω/sq over 14 µm by 1.012 µm, the subcircuit's and the model's width growth added, and 35 Ω·µm at each end).
The hand figure is 2 × 111.7 µA × 3666 Ω = 0.819 V, 7.2% over the simulated swing at ``VT`` = 0.87 V.
The pair does not switch fully at ±150 mV, and the tail carries less than twice the reference current, because its drain sits lower than that of the ``bias_ref`` diode.
``python -m perivolt.swing --iref-ua 55.84`` gives the hand figure, and ``tests/test_swing.py`` holds it within 20% of the swing bench on the extracted cells at tt.
At ss ``python -m perivolt.swing --corner ss --iref-ua 42.88`` gives 0.703 V, 17.0% over.

9 Faults
========

Two planted faults in ``tests/faults/`` change the layout and the schematic together, and ``signoff run signoff/perivolt.toml --only faults`` applies each to a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Fault
     - Check that must fail
     - Result
   * - Inputs swapped
     - ``logic``
     - caught, ``Y`` stays at 1.19 V after ``A`` = 0 and ``A_N`` = 1 at tt, where the model says 0
   * - XMA narrowed by 10%
     - ``rx_cml_offset``
     - caught, mean ± 3σ from 2.82 mV to 23.30 mV

10 Use in a block
=================

``VBN`` must come from ``bias_ref`` or from another mirror of the same length, because the tail's width ratio holds only at equal length.
The next stage sees an output that swings from VDD down to about VDD − 0.38 V at tt and VDD − 0.30 V at ss with the full 300 mV input.
``python -m perivolt.netlist`` refuses a routed netlist in which an ``rx_cml`` output reaches a kit cell's input, and ``tests/test_routed.py`` runs it on the demonstrator.
A block built with OpenROAD-flow-scripts sets ``DONT_BUFFER_PORTS = 1``, because the flow's port buffering otherwise puts a kit buffer on every output port.
The ``Liberty`` view times the cell with thresholds at 50% of that swing, and a block timer must use the cell's own thresholds.
