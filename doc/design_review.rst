=============================
Perivolt design review record
=============================

1 Record
========

This record is the project's table of the findings of the Perivolt Design Review.
Each row gives the failing case, the fix that the plan adopted and the bench, fault or run that covers it.
The rows state what covers each finding, not its result, and a covering part that is not built yet is marked so.

2 Findings
==========

The table lists the fourteen findings in the order of the Perivolt Design Review.
Only ``esd_dn_sq`` and ``esd_dn_lin`` exist so far, with their layouts, schematics, benches and one fault.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 26 26 22

   * - No.
     - Title
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - Per-instance diode leakage
     - critical
     - ngspice does not scale the soft-breakdown current of the ``dantenna`` card by area, so every instance leaks the same current whatever its size.
       Extraction gives one instance per N+ island, so the square-segment cell exceeds the 1 nA limit first planned.
     - The leakage limit is 100 nA for every ESD cell at every corner.
       Each report gives the per-instance figure and states that it is an artefact of the model card.
     - The leakage benches ``esd_dn_sq_dc`` and ``esd_dn_lin_dc`` in ``signoff run signoff/perivolt.toml``, at tt and ss.
       The leakage study ``python -m perivolt.leakage`` (``make reports``) runs the same cells beside one instance of equal area, and section 3 holds its figures.
   * - 2
     - Per-instance diffusion capacitance
     - critical
     - The card's transit time turns the breakdown conductance into a fixed capacitance per instance.
       The AC figure, the planned 1% model agreement and any shape ranking then follow the instance count instead of the shape.
     - The capacitance model includes the per-instance term and must agree with AC within 1% at tt and ss.
       The diode rows become ≤ 80 fF at every corner and ≤ 45 fF at tt.
       The ranking rule is replaced by case a of section 4.
     - The benches ``esd_dn_sq_ac`` and ``esd_dn_lin_ac`` cover the diode rows.
       Not built yet: the model comparison in ``perivolt/capacitance.py``, a one-instance capacitance bench and the unit cases for one instance and for 140.
   * - 3
     - Series resistance of the diode card
     - major
     - The card's series resistance scales with the junction, so every diode has an RC corner near 0.78 GHz.
       A figure at one frequency hides the drop above it.
     - Capacitance is reported at 10 kHz and at 1 GHz, each with its frequency.
     - The benches ``esd_dn_sq_ac`` and ``esd_dn_lin_ac``, which print the capacitance at 10 kHz and at 1 GHz.
   * - 4
     - Offset against input capacitance in ``rx_cml``
     - critical
     - With the kit's mismatch, no input pair size met ±15 mV at mean ± 3σ together with 15 fF of input capacitance.
     - The input capacitance limit becomes 25 fF and the offset limit stays ±15 mV, with the pair sized near 4/0.4 µm.
     - Not built yet: the offset Monte Carlo with 60 samples and the input capacitance bench come with ``rx_cml``.
   * - 5
     - Bias start-up row could not fail
     - major
     - A reference stuck at zero current met a row of "within 10% of its own final value" at once.
       A reference without a start-up device still started within 1 µs of a 1 µs VDD ramp.
     - The bench starts from a forced zero-current state and measures the time to an absolute 36 µA, at −40 °C and 125 °C.
       A fault that removes the start-up device must fail this row.
     - Not built yet: the start-up bench and its fault come with ``bias_ref``.
   * - 6
     - Bias mismatch row around a nominal that does not exist yet
     - major
     - A fixed ±5% window around a set nominal fails a design whose mean is 2% off.
       The kit's ``rppd`` mismatch also shifts the mean.
     - Spread and centring are judged apart.
       The mirror output has σ/mean ≤ 1.67%, the mirror ratio has mean ± 3σ within 0.95 to 1.05, and the reference current stays within 40 µA to 60 µA.
     - Not built yet: the Monte Carlo bench and the fault that narrows the mirror output device by 10% come with ``bias_ref``.
   * - 7
     - Termination imbalance
     - major
     - A single-body 50 Ω ``rppd`` leg that fits half the NWell band exceeds ±1% imbalance at mean ± 3σ.
     - Each leg is a series-parallel ``rppd`` array with at least 13 µm² of body.
     - Not built yet: the imbalance Monte Carlo comes with ``term_d100``.
   * - 8
     - NMOS clamp leakage and channel length
     - major
     - Clamp leakage at ss grows about eightfold from L = 0.13 µm to L = 0.25 µm and passes the 100 nA row.
     - The clamps are drawn at L = 0.13 µm with a total width under about 300 µm.
     - Not built yet: the leakage bench comes with ``esd_ggn``.
   * - 9
     - Template device bands
     - minor
     - An NMOS band from 0.30 µm to 1.44 µm breaks the NWell spacing rule NW.d and leaves too little Activ and pSD spacing to a kit-style tap.
     - The NMOS band runs from 0.40 µm to 1.43 µm from each VSS rail centre.
       ``layout/template.rb`` holds the band.
     - Not built yet: kit DRC on a template test cell with Activ drawn at both band edges.
   * - 10
     - Routing tracks
     - major
     - The flow's ``make_tracks.tcl`` sets a 0.48 µm y pitch on Metal1 and Metal3, so a 7.56 µm slot holds 15.75 tracks.
       No in-cell y then lies on a track in every slot.
     - The demonstrator supplies its own ``MAKE_TRACKS`` with a 0.42 µm y pitch on Metal1 and Metal3.
     - Not built yet: reading the Metal3 tracks and each template pin position in the routed DEF comes with the demonstrator.
   * - 11
     - Power via stacks over template cells
     - major
     - The platform's grid joins the Metal1 rails to TopMetal1 with via stacks wherever a stripe crosses them.
       A ``VBN`` on Metal3 over the VDD rail, or any Metal2 to Metal5 shape across a rail, shorts to the supply.
     - ``VBN`` moves to Metal3 at y = 2.94 µm.
       Metal2 to Metal5 keep 0.50 µm clear of each rail centre line except at crossings that the cell's datasheet lists, and template cells sit between TopMetal1 stripes.
     - Not built yet: LVS of the routed block in ``signoff`` comes with the demonstrator.
   * - 12
     - Two limits in one rate row
     - minor
     - A row has one minimum and holds at every corner it names, so 2.0 Gb/s at tt and 1.25 Gb/s at ss cannot share a row.
     - Two rows, ``demo_rate_tt`` and ``demo_rate_ss``, each with its corner and a reason.
     - ``signoff validate`` on the limits file.
       The rate figure comes with the demonstrator.
   * - 13
     - Equal-area counts
     - minor
     - 139 is prime, so no rectangular array of 0.48 µm squares has 139 segments.
       A 1.92 µm side misses ±2% with 9 segments.
     - ``esd_dn_sq`` has 140 segments (10 × 14, 32.26 µm²), and ``esd_dn_sq4`` has 9 segments of 1.885 µm (31.98 µm²).
     - Not built yet: the junction area rows read the QA deck, which is not built yet.
   * - 14
     - Double-height placement
     - critical
     - On the kit's ``CoreSite``, OpenROAD's detailed placer put double-height cells on odd row pairs with their VSS edges on VDD rails.
       The flow's grid connectivity check then failed on VDD.
     - Template cells use the project's own site ``PerivoltSlot``, which a block adds with ``ADDITIONAL_SITES``.
     - Not built yet: the routed block's flow grid check and the ``routed`` LVS in ``signoff`` come with the demonstrator.

The fault that removes one segment's only contact from ``esd_dn_sq`` must fail LVS.
It belongs to no finding.

3 Per-instance leakage
======================

The table gives the current into ``PAD`` at ``PAD`` = vdd for each diode cell and for one ``dantenna`` instance of the same junction area.
The figures come from ``make reports``, which runs ``python -m perivolt.leakage`` on the extracted netlists and writes ``reports/leakage.rst``.
The signoff leakage rows gave the same cell figures in ``signoff run signoff/perivolt.toml``.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Case
     - tt (nA)
     - ss (nA)
   * - ``esd_dn_sq`` (140 instances, 32.26 µm²)
     - 12.40
     - 95.22
   * - ``esd_dn_lin`` (4 instances, 32.01 µm²)
     - 0.354
     - 2.72
   * - One instance of 5.68 µm × 5.68 µm (32.26 µm²)
     - 0.0886
     - 0.681

Every instance carries 88.6 pA at tt and 0.68 nA at ss whatever its area, so the current follows the instance count.
By hand, the breakdown term of the area diode gives 85.1 pA an instance at tt.
ngspice's gmin of 1e-12 S across each of the card's three junctions adds 3.6 pA, which brings the hand figure to 88.7 pA.
``esd_dn_sq`` meets the 100 nA row at ss by 4.8 nA.

4 Second review cases
=====================

A later reading of Perivolt Architecture found three more cases, listed here with the rule that the project adopts for each.

.. list-table::
   :header-rows: 1
   :widths: 6 36 36 22

   * - Case
     - Found
     - Rule
     - State
   * - a
     - The junction study ranks shapes on the depletion part alone, which leaves out the extracted wiring.
       ``esd_dn_sq`` and ``esd_dn_sqw`` have the same N+ area and perimeter, so they tie exactly on that part and their order can come out wrong.
       The extracted wiring is already a quarter of the 10 kHz figure in the two cells drawn, 10.26 fF in ``esd_dn_sq`` and 10.78 fF in ``esd_dn_lin`` (``pex`` in ``signoff run``).
     - Shapes are ranked on the extracted AC capacitance at 10 kHz less the stated per-instance model term.
       Perimeter per femtofarad uses the same figure, and the depletion part stays as an explanatory column.
     - Not built yet, listed in ``signoff/pending``.
   * - b
     - Nothing drives the termination centre tap ``VT`` or sets the common mode at the receiver input.
       With AC-coupled inputs and ``VT`` open, the pads drift towards 0 V and the NMOS input pair cuts off.
     - ``VT`` becomes a demonstrator pin with a stated voltage range.
       The ``rx_cml`` and demonstrator benches run with AC-coupled inputs and ``VT`` at each end of that range.
     - Not built yet, listed in ``signoff/pending``.
   * - c
     - The ``rx_cml`` rows could pass with an ideal ``VBN``, while a ``bias_ref`` inside its own 40 µA to 60 µA row gives a tail current 1.2 times larger in the block.
     - Every ``rx_cml`` bench drives ``VBN`` from the extracted ``bias_ref`` at the same corner, loaded as in the demonstrator.
     - Not built yet, listed in ``signoff/pending``.
