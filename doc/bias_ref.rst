===================================
Perivolt bias_ref current reference
===================================

1 Function
==========

``bias_ref`` sets the tail current of every receiver stage in a block.
It is a self-biased beta multiplier with a start-up circuit, and its NMOS diode drives the template's bias rail ``VBN``.
An NMOS mirror output, ``IOUT``, sinks a copy of the reference current, so the mirror can be measured apart from any receiver.
The cell sits on the row template of ``doc/template.rst`` and abuts the kit's standard cells.

2 Pins
======

The pins follow the template.

.. list-table::
   :header-rows: 1
   :widths: 12 12 14 14 48

   * - Pin
     - Layer
     - Centre y (µm)
     - Track
     - Use
   * - ``VBN``
     - Metal3
     - 2.94
     - bias rail
     - gate voltage of the reference diode M1, for NMOS mirrors of the same length
   * - ``IOUT``
     - Metal2
     - 0.84
     - P, k = 7
     - current sink, a copy of the reference current
   * - ``VDD``
     - Metal1
     - 3.78
     - rail
     - supply and NWell
   * - ``VSS``
     - Metal1
     - 0 and 7.56
     - rails
     - ground and substrate ties, two pieces of one port

3 Circuit
=========

M1 is diode-connected and sets ``VBN``.
M2 is four times as wide as M1, shares its gate and has the ``rsil`` resistor in its source.
The PMOS mirror MP1 and MP2 forces equal currents in both branches, so the resistor carries the difference of the two gate voltages.
In the square law this gives the design equation

.. math::

   I_{ref} = \frac{2}{\beta_1 R^2 (1 + \eta)^2} \left(1 - \frac{1}{\sqrt{K}}\right)^2

with K = 4, β₁ the transconductance factor of M1 and η the threshold rise of M2 per volt on its source.

The mobility falls with temperature, which raises the current of such a core.
With ``rppd`` the current rose about twofold from −40 °C to 125 °C (Perivolt Design Review, finding 23).
Salicided poly (``rsil``, 3100 ppm/K) rises fast enough to cancel it.

The start-up circuit holds node X high while ``VBN`` is low, and MS3 then pulls the PMOS gates down and feeds M1.
Once ``VBN`` rises, MS2 pulls X low and MS3 turns off.
MS1 is a weak pull-up.
At tt the supply current is 3.0 µA more than twice the reference current, which bounds what the start-up circuit draws while the reference runs.

The devices are listed below as in ``cells/bias_ref/bias_ref.spice``.

.. list-table::
   :header-rows: 1
   :widths: 12 18 16 16 38

   * - Device
     - Kit device
     - W (µm)
     - L (µm)
     - Role
   * - M1
     - ``sg13_lv_nmos``
     - 7.6, 8 fingers
     - 2.0
     - reference diode, drives ``VBN``
   * - M2
     - ``sg13_lv_nmos``
     - 30.4, 32 fingers
     - 2.0
     - degenerated device, K = 4
   * - M5
     - ``sg13_lv_nmos``
     - 7.6, 8 fingers
     - 2.0
     - mirror output ``IOUT``
   * - MP1, MP2
     - ``sg13_lv_pmos``
     - 10, 10 fingers each
     - 1.5
     - 1:1 PMOS mirror
   * - R1 to R4
     - ``rsil``
     - 0.5
     - 169.51 in all
     - four strips in series, 2384 Ω at tt and 25 °C
   * - MS1
     - ``sg13_lv_pmos``
     - 0.3
     - 4.0
     - start-up pull-up
   * - MS2, MS3
     - ``sg13_lv_nmos``
     - 0.95
     - 1.0
     - start-up sense and switch

4 Layout
========

The cell is 139 sites wide, 66.72 µm × 7.56 µm, or 504.4 µm².
The NMOS devices sit in both NMOS bands with 0.95 µm fingers, their gates from 0.48 µm to 1.43 µm from the rail.
M1 and M5 are interleaved in common centroid as two-finger units (M1 M5 M5 M1 M1 M5 M5 M1) in the lower band, with an all-VSS dummy at each end.
Six fingers of M2 follow them, and the other 26 fill the upper band beside a further dummy.
The dummies carry Activ tabs out to 0.40 µm from the rail, so the kit's DRC and the abutment check see NMOS Activ at both band edges.
MP1 and MP2 are interleaved in the lower half of the NWell band, and the ``rsil`` strips fill the rest of it.
The width is set by the ``rsil`` length, because the strips keep clear of the buried N layer that the kit's DRC deck derives under the NWell band (``doc/template.rst``, section 5).

The wiring uses Metal1 and Metal2, and Metal3 only for ``VBN``.
The cell crosses the VDD rail band four times, as the table below lists.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Net
     - Layer
     - Where
   * - R2
     - Metal2, 0.20 µm wide
     - x = 1.61 µm
   * - ``VBN``
     - Metal2, 0.20 µm wide
     - x = 8.87 µm
   * - S
     - Metal2, 0.20 µm wide
     - x = 59.36 µm
   * - PG
     - Metal2, 0.20 µm wide
     - x = 65.50 µm

A block must keep TopMetal1 power stripes off the cell, because the grid's via stacks on the VDD rail would short these wires.
The demonstrator places every template cell between stripes.

5 Results
=========

The figures below come from ``signoff run signoff/perivolt.toml`` on the extracted netlist, at the corners of the specification.
The benches run through ``perivolt/probe.py``, which puts a zero-volt source in series with M1 in a copy of the extracted netlist and reads the reference current there.
``IOUT`` is held at 0.53 V, about the ``VBN`` voltage at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - tt
     - ss
     - Limit
   * - Reference current (µA)
     - 57.86
     - 42.21
     - 40 to 60
   * - Supply current (µA)
     - 118.68
     - 86.35
     - at most 150
   * - Start-up time at −40 °C (ns)
     - 5.22
     - 17.46
     - at most 2000
   * - Start-up time at 125 °C (ns)
     - 11.17
     - 25.98
     - at most 2000
   * - Spread of ``IOUT``, σ/mean of 30 samples (%)
     - 1.81
     - tt only
     - at most 1.67
   * - Mirror ratio, mean ± 3σ of 30 samples
     - 0.971 to 1.018
     - tt only
     - 0.95 to 1.05

The spread row is not met and stays open in ``signoff/pending``.
Section 7 gives its cause.

The start-up bench holds ``VBN``, X and the resistor nodes at 0 and the PMOS gates at VDD for the initial point and releases them at t = 0.
It reports the first time the current in M1 reaches 36 µA.

6 Temperature
=============

The sweep below comes from ``signoff sim signoff/perivolt.toml bias_ref_dc --corner tt,ss --at temp=-40,-20,0,25,50,75,100,125`` on the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Temperature (°C)
     - Current at tt (µA)
     - Current at ss (µA)
     - Supply at tt (µA)
     - Supply at ss (µA)
   * - −40
     - 61.56
     - 46.75
     - 126.61
     - 96.12
   * - −20
     - 59.87
     - 45.53
     - 123.06
     - 93.53
   * - 0
     - 58.73
     - 44.70
     - 120.60
     - 91.76
   * - 25
     - 57.86
     - 44.06
     - 118.68
     - 90.34
   * - 50
     - 57.41
     - 43.62
     - 117.64
     - 89.37
   * - 75
     - 57.25
     - 43.20
     - 117.20
     - 88.46
   * - 100
     - 57.23
     - 42.72
     - 117.09
     - 87.44
   * - 125
     - 57.24
     - 42.21
     - 117.04
     - 86.35

From −40 °C to 125 °C the current falls 7% at tt and 10% at ss.
Over both corners and the whole range it stays between 42.2 µA and 61.6 µA, a span of 1.46, inside the 1.67 that the start-up and current rows allow together.
At tt and −40 °C it is 61.6 µA, above the 60 µA of the current row, which the specification judges at 25 °C at tt and at 125 °C at ss only.

7 Mismatch
==========

The mirror ratio holds with margin, but the spread of ``IOUT`` does not.
M1 is small for a reference device, 15.2 µm² of gate, and its threshold mismatch moves the current twice, once through the core and once through the mirror to M5.
A split on the schematic, 200 samples each with the kit's mismatch left on one group of devices (``mm_ok = 0`` on the others; ngspice runs not kept), gave these σ/mean figures for ``IOUT``.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Mismatch on
     - σ/mean of ``IOUT`` (%)
   * - all devices
     - 1.90
   * - M1 alone
     - 1.60
   * - MP1 and MP2
     - 0.91
   * - M5 alone
     - 0.68
   * - M2 alone
     - 0.47
   * - R1 to R4
     - 0.28

Meeting 1.67% with margin would take about twice the gate area in M1, M2 and M5, which does not fit between the demonstrator's power stripes at this height.

8 Hand calculation
==================

``python -m perivolt.reference`` computes the design equation of section 3 at tt and 25 °C.
It reads the devices and the resistor chain from the schematic, and R from the ``rsil`` card of the kit (7.0 Ω/sq, 0.01 µm of width growth, 4.5 Ω·µm at each strip end, 3100 ppm/K about 27 °C).
It takes β₁ and η from two operating points each of a diode of M1's size in ngspice, a square-law fit at 40 µA and 70 µA, and a threshold shift at M2's source voltage.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Quantity
     - tt, 25 °C
     - ss, 125 °C
   * - β₁ (µA/V²)
     - 1260.4
     - 689.9
   * - η
     - 0.126
     - 0.133
   * - R (Ω)
     - 2383.7
     - 3559.8
   * - Hand current (µA)
     - 55.09
     - 44.59
   * - Simulated current (µA)
     - 57.86
     - 42.21

The hand figure is 4.8% under the simulated one at tt and 5.6% over it at ss.
``tests/test_reference.py`` holds the two within 20% at tt, with the simulated figure taken from the extracted netlist through the bench's own probe.
That test found the probe's first version reading half the current, because Magic lists the source of some M1 fingers first and the probe had matched drains only.

9 Faults
========

Two planted faults in ``tests/faults/`` change the layout and the schematic together, and ``signoff run`` applies each to a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Fault
     - Row that must fail
     - Result
   * - Start-up device MS3 removed
     - ``bias_ref_startup``
     - caught, no start within the 2.2 µs run at −40 °C at tt and ss, while leakage starts it in 245 ns at tt and 662 ns at ss at 125 °C
   * - M5 narrowed by 10%
     - ``bias_ref_ratio``
     - caught, mean ± 3σ of the ratio from 0.870 to 0.927

10 Use in a block
=================

A tail or load that mirrors ``VBN`` should use L = 2 µm like M1, so that the ratio is set by width alone.
The cell needs no bias of its own.
``IOUT`` is the drain of M5, and its current follows its voltage through the device's output conductance.
The bench ``bias_ref_dc`` prints these figures beside its rows, in the same ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - tt
     - ss
   * - ``VBN`` (V)
     - 0.535
     - 0.545
   * - ``IOUT`` current at 0.3 V (µA)
     - 54.79
     - 39.62
   * - ``IOUT`` current at 0.53 V (µA)
     - 57.81
     - 42.10
   * - ``IOUT`` current at 0.9 V (µA)
     - 61.09
     - 44.34

From 0.3 V to 0.9 V the output current changes by 11% at tt, about 95 kΩ of output resistance.
A receiver tail that sits well below the ``VBN`` voltage carries correspondingly less than its width ratio.
