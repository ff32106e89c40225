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
M2 is four times as wide as M1, shares its gate and has the source resistor R in its source.
It is drawn in two shares, 6 fingers in the lower NMOS band and 26 in the upper, joined under the VDD rail by two short ``rppd`` links, R4 on S and R5 on PG (section 4).
The PMOS mirror MP1 and MP2 forces equal currents in both branches, so R carries the difference of the two gate voltages.
In the square law this gives the design equation

.. math::

   I_{ref} = \frac{2}{\beta_1 R^2 (1 + \eta)^2} \left(1 - \frac{1}{\sqrt{K}}\right)^2

with K = 4, β₁ the transconductance factor of M1 and η the threshold rise of M2 per volt on its source.

The mobility falls with temperature, which raises the current, and R rises with temperature, which lowers it twice over.
R is two ``rsil`` strips (3100 ppm/K) in series with a short ``rppd`` (170 ppm/K in its body, −950 ppm/K in its heads).
The ``rppd`` takes about a tenth of R and lowers its temperature coefficient, which sets the slope of the current (section 6).

The start-up circuit holds node X high while ``VBN`` is low, and MS3 then pulls the PMOS gates down and feeds M1.
Once ``VBN`` rises, MS2 pulls X low and MS3 turns off.
MS1 is a weak pull-up.

The channel lengths are set by mismatch (section 7) and the PMOS width by headroom.
MP1 and MP2 have a width-to-length ratio of 10, which keeps the PMOS gate node PG high enough at ss and 1.08 V for M2 to stay in saturation (section 11).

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
     - 3.5
     - reference diode, drives ``VBN``
   * - M2_LOWER, M2_UPPER
     - ``sg13_lv_nmos``
     - 5.7 and 24.7, 6 and 26 fingers
     - 3.5
     - degenerated device M2, K = 4, in two shares
   * - M5
     - ``sg13_lv_nmos``
     - 7.6, 8 fingers
     - 3.5
     - mirror output ``IOUT``
   * - MP1, MP2
     - ``sg13_lv_pmos``
     - 20, 20 fingers each
     - 2.0
     - 1:1 PMOS mirror
   * - R1, R2
     - ``rsil``
     - 0.5
     - 103.8 and 99.5
     - two strips in series
   * - R3
     - ``rppd``
     - 1.0
     - 0.9
     - end of the chain, on VSS
   * - R4, R5
     - ``rppd``
     - 1.0
     - 0.54
     - links from the lower share's source to S and from PG to the upper share's drain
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

The cell is 225 sites wide, 108.00 µm × 7.56 µm, or 816.5 µm².
The NMOS devices sit in both NMOS bands with 0.95 µm fingers, their gates from 0.48 µm to 1.43 µm from the rail.
M1 and M5 are interleaved in common centroid as two-finger units (M1 M5 M5 M1 M1 M5 M5 M1) in the lower band, with an all-VSS dummy at each end.
Six fingers of M2 and the start-up devices MS3 and MS2 follow them, and the other 26 fingers of M2 fill the upper band beside a further dummy.
The dummies carry Activ tabs out to 0.40 µm from the rail, so the kit's DRC and the abutment check see NMOS Activ at both band edges.
MP1 and MP2 are interleaved as two-finger units (MP1 MP2 MP2 MP1, five times) along the lower half of the NWell band, with MS1 at its right end.
The two ``rsil`` strips fill the upper half and turn at its left end.
Past the end of the inner strip, R3, R4 and R5 lie side by side across the VDD rail in one gap of its tap, and the outer strip runs on above them.
The width is set by the PMOS pair with MS1 and by the ``rsil`` strips, each with the rail crossings beside it.

The wiring uses Metal1 and Metal2, and Metal3 only for ``VBN``.
No metal or via from Via1 up enters a rail band, so the cell sits anywhere under a block's power grid.
Each net that joins the two halves of the cell passes under the VDD rail as the table below lists.

.. list-table::
   :header-rows: 1
   :widths: 18 32 14 36

   * - Net
     - Layer or device
     - x (µm)
     - Resistance
   * - R2 to VSS
     - R3, the chain's own ``rppd``
     - 102.85
     - 301.3 Ω, part of R
   * - S
     - R4, ``rppd`` 1.0 µm × 0.54 µm
     - 104.67
     - 208.8 Ω
   * - PG
     - R5, ``rppd`` 1.0 µm × 0.54 µm
     - 105.97
     - 208.8 Ω
   * - ``VBN``
     - GatPoly, 0.30 µm wide
     - 107.02
     - about 160 Ω by hand, to gates only

The resistances of R3, R4 and R5 are those of the extracted devices, heads included, at tt and 25 °C.
The ``VBN`` figure is 20.7 squares of 7 Ω and one contact of 15 Ω from the upper gate strap to its via stack, and it carries no DC current, because the upper half holds only gates of ``VBN``.
The extraction gives GatPoly no resistance, so it extracts as a short.

S and PG carry current, so each crosses in a resistor drawn in layout and schematic alike.
R4 carries the lower share's current from its source to S, which degenerates that share alone a little more than the upper one.
R5 carries the upper share's current from PG to its drain and lowers only that drain.
Simulated on the schematic at tt and 25 °C with each link in turn replaced by a short, R4 costs 0.38% of the current and R5 0.19%.
Keeping S in one half would need all 32 fingers of M2 in one band, which is 124.5 µm long.

The PG strap under the pair runs in GatPoly, and it carries the upper share's current from the MP2 drains out to R5.
By hand it drops about 27 mV from the first MP2 drain to the last and 11 mV from there to R5 at tt, which no figure of this datasheet includes, because the extraction gives it no resistance.
Past the pair the strap is 0.42 µm wide, and one of 0.13 µm, as under the pair, would more than double the second drop.

5 Results
=========

The figures below come from ``signoff run signoff/perivolt.toml`` on the netlist extracted with wire resistance, at the corners of the specification.
The benches run through ``perivolt/probe.py``, which puts a zero-volt source in series with each piece of M1's drain in a copy of the extracted netlist and sums their currents.
``IOUT`` is held at 0.61 V, about the ``VBN`` voltage at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - tt
     - ss
     - Limit
   * - Start-up time at −40 °C (ns)
     - 22.90
     - 48.87
     - at most 2000
   * - Start-up time at 125 °C (ns)
     - 39.70
     - 69.61
     - at most 2000
   * - Spread of ``IOUT``, σ/mean of 30 samples (%)
     - 1.31
     - tt only
     - at most 1.67
   * - Mirror ratio, mean ± 3σ of 30 samples
     - 0.986 to 1.015
     - tt only
     - 0.95 to 1.05

The current row (40 µA to 60 µA) is judged at −40 °C, 25 °C and 125 °C at both corners, and the supply row (at most 150 µA) at 25 °C at tt and 125 °C at ss.
Both are met, and their figures are the rows of those temperatures in the table of section 6.
The current keeps 1.95 µA from the upper limit at tt and 125 °C and 2.88 µA from the lower limit at ss and 125 °C.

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
     - 56.21
     - 43.61
     - 115.81
     - 89.72
   * - −20
     - 55.73
     - 43.21
     - 114.69
     - 88.80
   * - 0
     - 55.62
     - 43.09
     - 114.30
     - 88.47
   * - 25
     - 55.84
     - 43.20
     - 114.59
     - 88.58
   * - 50
     - 56.33
     - 43.39
     - 115.46
     - 88.89
   * - 75
     - 56.96
     - 43.43
     - 116.64
     - 88.92
   * - 100
     - 57.60
     - 43.24
     - 117.87
     - 88.50
   * - 125
     - 58.05
     - 42.88
     - 118.73
     - 87.78

Over both corners and the whole range the current stays between 42.88 µA and 58.05 µA, a span of 1.35, inside the span of 1.5 that the current row allows.
From −40 °C to 125 °C it rises 3.3% at tt and stays within 1.7% at ss.
The span is set by the resistor corner more than by temperature, because the ``wcs`` sheet resistance of ``rsil`` is 14% above its typical value and the current goes nearly as 1/R².

The slope comes from the balance of β₁ and R² in the design equation.
From −40 °C to 125 °C at tt, the hand figure of section 9 has β₁ falling by a factor of 2.70 and R² rising by a factor of 2.45, so the current rises with temperature.
With the ``rsil`` strips alone R² would rise by a factor of 2.71, and the ``rppd`` lowers that rise.

7 Mismatch
==========

The spread of ``IOUT`` is set mostly by the threshold mismatch of M1, which moves the current twice, once through the core and once through the mirror to M5, and next by the PMOS mirror.
At a fixed current, the error that a threshold mismatch makes in the current falls as 1/L whatever the width, because the mismatch falls as 1/√(WL) while the overdrive grows as √(L/W).
M1, M2 and M5 are therefore drawn at L = 3.5 µm and the PMOS pair at L = 2 µm, and the widths keep the overdrive that ``rx_cml``'s tail can hold.

A second draw of samples, ``signoff sim signoff/perivolt.toml bias_ref_mc --samples 200 --seed 20261220``, gives the figures below beside the 30 samples of section 5.
It is a score and gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - 200 samples, seed 20261220
   * - σ/mean of ``IOUT`` (%)
     - 1.54
   * - Mirror ratio, mean ± 3σ
     - 0.982 to 1.018

8 Fast corner
=============

The specification holds no fast corner in this release.
``signoff sim signoff/perivolt_ff.toml bias_ref_dc --corner ff --at temp=-40,25,125`` runs the extracted netlist at ff devices, 1.32 V and the ``bcs`` resistor and capacitor corner, and gives the figures below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - −40 °C
     - 25 °C
     - 125 °C
   * - Reference current (µA)
     - 73.43
     - 73.25
     - 76.99
   * - Supply current (µA)
     - 151.25
     - 150.28
     - 157.35

The current rises about 31% over tt, because the ``bcs`` sheet resistance of ``rsil`` is 14% below its typical value.
The ``rppd`` loads of ``rx_cml`` fall only 10% there, so the buffer's swing rises with it.
``signoff sim signoff/perivolt_ff.toml rx_cml_dc --corner ff`` gives a swing of 0.931 V and 0.936 V at −40 °C, with ``VT`` at 0.87 V and 0.93 V, above the 0.9 V that the swing row holds at tt and ss.

9 Hand calculation
==================

``python -m perivolt.reference --corner tt --temp T`` computes the design equation of section 3.
It reads the devices and the resistor chain from the schematic, and R from the kit's cards for each resistor model in the chain (sheet resistance, the width growth of the subcircuit and of the model, the heads at each strip end, and the temperature coefficients of body and heads about 27 °C).
It takes β₁ and η from two operating points each of a diode of M1's size in ngspice, a square-law fit at 40 µA and 70 µA, and a threshold shift at M2's source voltage.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity at tt
     - −40 °C
     - 25 °C
     - 125 °C
   * - β₁ (µA/V²)
     - 1136.9
     - 753.8
     - 420.6
   * - η
     - 0.122
     - 0.126
     - 0.129
   * - R (Ω)
     - 2504.0
     - 3056.8
     - 3922.5
   * - Hand current (µA)
     - 55.71
     - 56.04
     - 60.64

The hand figure is 0.9% under, 0.4% over and 4.5% over the simulated current of section 6 at the three temperatures.
At ss it gives 45.28 µA, 45.20 µA and 48.58 µA, 3.8% to 13.3% over.
It takes M2's two shares as one device and the links R4 and R5 as wires.
``tests/test_reference.py`` holds the hand figure within 20% of the extracted cell at tt and all three temperatures, with the simulated figure taken through the bench's own probe.
``tests/test_swing.py`` holds the resistance of one strip of each card within 0.1% of ngspice.

10 Faults
=========

Two planted faults in ``tests/faults/`` change the layout and the schematic together, and ``signoff run`` applies each to a copy of the project.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Fault
     - Row that must fail
     - Result
   * - Start-up device MS3 removed
     - ``bias_ref_startup``
     - caught, no start within the 2.2 µs run at −40 °C at tt and ss, while leakage starts it in 562 ns at tt and 1370 ns at ss at 125 °C
   * - M5 narrowed by 10%
     - ``bias_ref_ratio``
     - caught, mean ± 3σ of the ratio from 0.876 to 0.921

11 Use in a block
=================

A tail or load that mirrors ``VBN`` should use L = 3.5 µm like M1, so that the ratio is set by width alone.
The cell needs no bias of its own.
``IOUT`` is the drain of M5, and its current follows its voltage through the device's output conductance.
The bench ``bias_ref_dc`` prints these figures beside its rows, in the same ``signoff run``, at 25 °C at tt and 125 °C at ss.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - tt
     - ss
   * - ``VBN`` (V)
     - 0.612
     - 0.647
   * - PG (V)
     - 0.506
     - 0.388
   * - ``IOUT`` current at 0.3 V (µA)
     - 52.28
     - 38.33
   * - ``IOUT`` current at 0.61 V (µA)
     - 55.84
     - 42.71
   * - ``IOUT`` current at 0.9 V (µA)
     - 57.51
     - 43.90

From 0.3 V to 0.9 V the output current changes by 5.2 µA at tt.
A receiver tail that sits well below the ``VBN`` voltage carries correspondingly less than its width ratio.
