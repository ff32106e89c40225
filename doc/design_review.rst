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

The table lists findings 1 to 23 in the order of the Perivolt Design Review, and after them the later findings that the cells drawn so far answer.
The cells drawn so far are ``esd_dn_sq``, ``esd_dn_lin``, ``term_d100``, ``bias_ref`` and ``rx_cml``, with their layouts, schematics, benches and five faults, and the demonstrator block holds ``term_d100``, ``bias_ref`` and ``rx_cml``.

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
     - The rows ``rx_cml_offset`` (bench ``rx_cml_mc``, 60 samples at tt) and ``rx_cml_cin`` (bench ``rx_cml_ac``) in ``signoff run``, on a pair of 4.75/0.5 µm.
       The fault ``rx_cml_input_narrowed`` narrows one input device by 10% and must fail the offset row.
       ``doc/rx_cml.rst`` gives the rows in section 5 and the fault in section 8.
   * - 5
     - Bias start-up row could not fail
     - major
     - A reference stuck at zero current met a row of "within 10% of its own final value" at once.
       A reference without a start-up device still started within 1 µs of a 1 µs VDD ramp.
     - The bench starts from a forced zero-current state and measures the time to an absolute 36 µA, at −40 °C and 125 °C.
       A fault that removes the start-up device must fail this row.
     - The row ``bias_ref_startup`` (bench ``bias_ref_startup``) in ``signoff run``, at −40 °C and 125 °C at tt and ss.
       The fault ``bias_ref_startup_removed`` removes the start-up device MS3 from layout and schematic and must fail that row.
       ``doc/bias_ref.rst`` gives both results, the row in section 5 and the fault in section 10.
   * - 6
     - Bias mismatch row around a nominal that does not exist yet
     - major
     - A fixed ±5% window around a set nominal fails a design whose mean is 2% off.
       The kit's ``rppd`` mismatch also shifts the mean.
     - Spread and centring are judged apart.
       The mirror output has σ/mean ≤ 1.67%, the mirror ratio has mean ± 3σ within 0.95 to 1.05, and the reference current stays within 40 µA to 60 µA.
     - The rows ``bias_ref_spread`` and ``bias_ref_ratio`` (bench ``bias_ref_mc``, 30 samples at tt) in ``signoff run``.
       The fault ``bias_ref_mirror_narrowed`` narrows M5 by 10% in layout and schematic and must fail the ratio row.
       ``doc/bias_ref.rst`` gives the rows in section 5 and the fault in section 10.
   * - 7
     - Termination imbalance
     - major
     - A single-body 50 Ω ``rppd`` leg that fits half the NWell band exceeds ±1% imbalance at mean ± 3σ.
     - Each leg is a series-parallel ``rppd`` array with at least 13 µm² of body.
     - The row ``term_d100_imbalance`` (bench ``term_d100_mc``, 30 samples at tt) in ``signoff run``, on legs of eight chains of two strips with 20.0 µm² of body each.
       ``tests/test_layout.py`` holds the drawn body of each leg to at least 13 µm² and the ``INN`` leg to the mirror image of the ``INP`` leg.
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
     - ``drc`` and ``abutment`` in ``signoff run`` on ``bias_ref``, whose NMOS Activ reaches both band edges.
       The first draft of ``bias_ref`` drew 1.03 µm gates from edge to edge and failed pSD.j at every gate, because a gate needs 0.30 µm to the tap's pSD, which ends 0.18 µm from the rail centre.
       Gates therefore start 0.48 µm from the rail centre, and only source and drain Activ reaches 0.40 µm, as tabs on the dummy devices (``doc/template.rst``, section 5).
   * - 10
     - Routing tracks
     - major
     - The flow's ``make_tracks.tcl`` sets a 0.48 µm y pitch on Metal1 and Metal3, so a 7.56 µm slot holds 15.75 tracks.
       No in-cell y then lies on a track in every slot.
     - The demonstrator supplies its own ``MAKE_TRACKS`` with a 0.42 µm y pitch on Metal1 and Metal3.
     - ``tests/test_routed.py`` reads the demonstrator's routed DEF with ``perivolt/grid.py``, which holds the Metal1 and Metal3 y tracks to 0.42 µm and every template pin to a track.
       ``tests/test_grid.py`` runs it on small DEFs, among them one with a 0.48 µm pitch, which must fail.
   * - 11
     - Power via stacks over template cells
     - major
     - The platform's grid joins the Metal1 rails to TopMetal1 with via stacks wherever a stripe crosses them.
       A ``VBN`` on Metal3 over the VDD rail, or any Metal2 to Metal5 shape across a rail, shorts to the supply.
     - ``VBN`` moves to Metal3 at y = 2.94 µm.
       Metal2 to Metal5 keep 0.50 µm clear of each rail centre line except at crossings that the cell's datasheet lists, and template cells sit between TopMetal1 stripes.
     - ``routed`` in ``signoff run``, whose LVS of the demonstrator's GDS would find a via stack on a template cell's metal as a short.
       Finding 38 replaces the listed crossings and the placement between stripes: the demonstrator places each kind of row cell under a TopMetal1 stripe of each net, and the rail-band check of finding 41 covers every cell.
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
     - The demonstrator's flow grid check in ``make demo`` and ``routed`` in ``signoff run``.
       ``perivolt/grid.py`` holds every template cell to an R0 row pair, VSS edge down, in the routed DEF, and ``tests/test_grid.py`` runs it on a small DEF with a cell on an odd row pair, which must fail.

   * - 15
     - Silent abutment check on the own site
     - major
     - With no ``library.abuts``, ``signoff`` checks a cell on ``PerivoltSlot`` against itself alone and says nothing.
       Named kit neighbours then showed CntB, Cnt.b and pSD.b errors from rail contacts on a 0.36 µm pitch and from a resistor implant near the cell side.
     - ``library.abuts`` names kit neighbours, the taps copy the kit's pattern of one contact a site, and pSD keeps 0.47 µm inside the cell side.
     - ``abutment`` in ``signoff run`` on ``term_d100``, with ``sg13g2_nand2_1``, ``sg13g2_dfrbp_1`` and ``sg13g2_fill_1`` as neighbours.
       ``library.abuts`` also names ``sg13g2_decap_4`` and ``sg13g2_decap_8``, which the platform's fill step places beside row cells.
   * - 16
     - Metal5 over the rails
     - minor
     - The grid's via stack puts a Metal5 pad 0.31 µm either side of a rail centre, more than the 0.50 µm rail band allows for.
     - Metal5 keeps 0.60 µm clear of each rail centre, and Metal2 to Metal4 keep 0.50 µm.
     - ``routed`` DRC in ``signoff run``, with each kind of row cell under a TopMetal1 stripe of each net (``tests/test_routed.py``), and the rail-band check, which holds Metal5 0.60 µm clear.
       No cell uses Metal5 yet.
   * - 17
     - Buffer repair on analog nets
     - major
     - The repair step after global routing stopped with RSZ-0074 on the termination's ``VT`` net, which ends on two pins of one cell.
     - The demonstrator sets its analog nets dont_touch before global routing.
     - The demonstrator's flow run in ``make demo``, which CI runs.
   * - 18
     - Demonstrator input capacitance against the ranking figure
     - major
     - The ranking leaves out the per-instance model term, but the ``demo_cin`` row measures the raw AC figure, and ``esd_dn_sq`` alone reads 66.5 fF at ss on its schematic.
     - The demonstrator chooses its ESD cell against the raw AC figure at tt and ss, summed with termination, receiver input and routes.
     - Not built yet: ``demo_cin`` comes with the ESD cells and receiver at the demonstrator's pads.
   * - 19
     - Clamp width
     - major
     - ``sg13_lv_nmos`` at L = 0.13 µm leaks 128 nA at ss for 300 µm of width, over the 100 nA row.
     - ``esd_ggn``, ``esd_gcn`` and ``esd_spn`` have at most 220 µm of total width.
     - Not built yet: the clamp leakage rows come with the clamps.
   * - 20
     - Pad above VDD
     - minor
     - With ``VT`` up to 1.0 V and 150 mV on each leg the pad rises above VDD at ss, where the leakage rows do not look.
     - ``VT`` is 0.87 V to 0.93 V, so the top of a 300 mV leg stays at or below VDD at ss.
     - ``term_d100_dc`` prints the resistance, and ``rx_cml_dc``, ``rx_cml_ac`` and ``rx_cml_mc`` their figures, with ``VT`` at 0.87 V and at 0.93 V in ``signoff run``.
       Not built yet: the demonstrator benches at both ends of ``VT``, which come with ``cml2cmos``.
   * - 21
     - Abutment neighbour
     - minor
     - ``library.abuts`` named a flip-flop that the demonstrator does not use.
     - ``library.abuts`` names ``sg13g2_dfrbp_1``, the demonstrator's flip-flop.
     - ``abutment`` in ``signoff run``.
   * - 22
     - Metal3 beside ``VBN``
     - minor
     - A 0.30 µm ``VBN`` on y = 2.94 µm leaves 0.17 µm to a minimum Metal3 wire on track k = 3, under the 0.21 µm spacing.
     - ``VBN`` is 0.20 µm wide, which leaves 0.22 µm.
     - ``drc`` in ``signoff run`` on every row cell, each of which draws the 0.20 µm ``VBN``, and ``routed`` DRC on the demonstrator, where the router may use track k = 3.
       Since ``term_d100`` was redrawn no cell has a pin on track k = 3, so no drawn cell holds a wire there.
   * - 23
     - Bias current over temperature
     - major
     - A constant-gm core with ``rppd`` spans about 2.2 times from −40 °C to 125 °C, more than the 1.67 that the start-up and current rows leave.
     - The reference needs a current that is flat within those rows, for example through a resistor of higher temperature coefficient (``rsil``) or a falling branch.
     - ``bias_ref`` uses ``rsil`` in series with a short ``rppd``.
       The rows ``bias_ref_current`` (at −40 °C, 25 °C and 125 °C) and ``bias_ref_startup`` (at −40 °C and 125 °C) in ``signoff run``, at tt and ss.
       ``signoff sim signoff/perivolt.toml bias_ref_dc --corner tt,ss --at temp=-40,-20,0,25,50,75,100,125`` sweeps the current over the range (``doc/bias_ref.rst``, section 6).
   * - 24
     - Energy of a two-output current-mode cell
     - major
     - The Liberty tables took C·VDD² off every edge of each output, so OpenSTA put the total power of ``rx_cml`` below its static power, while ngspice gives the same supply current toggling as static.
     - Each output's table holds its share of the event's supply energy less the ½·C·VDD² that a timer adds for that output's transition.
     - The power check ``python -m perivolt.power`` (``make power``, run by ``make test``) holds OpenSTA's total within 10% of the ngspice supply power at 10 fF and 60 fF on each output, at tt and ss, with its figures in ``reports/power.rst``.
       ``tests/test_power.py`` holds OpenSTA's sum on a Liberty of known tables to a hand figure.
       ``arcs`` in ``signoff run`` takes each pin's energy by another definition, which gives twice the table's figure, and its item passed (``doc/rx_cml.rst``, section 7).
   * - 25
     - Termination current
     - major
     - Each leg of ``term_d100`` carries 3.05 mA at 150 mV, on 0.20 µm Metal2 buses and a 0.29 µm ``VT`` strap, several times the kit's 2 mA/µm and 0.4 mA a cut.
     - The current path is sized for the rated current, and the generator refuses less.
       The block routes ``INP`` and ``INN`` with wires of the same rating.
     - The generator's rating test ``tests/test_rating.py``, which rebuilds the cell with a bus 0.01 µm under its least width, a head one cut short and the ``VT`` bus untied, and refuses each, and the ``ileg_ma`` figure of ``term_d100_dc``.
       ``doc/term_d100.rst``, section 6, gives each conductor with its current and density.
       The routed-width test ``python -m perivolt.routes`` reads the demonstrator through OpenROAD's database and fails on a wire of those nets under 1.6 µm or a via under 8 cuts.
       Not met yet: the demonstrator routes the inputs at 0.2 µm, and its test is a listed miss under ``plan:block:rated_inputs`` of ``signoff/pending``.
   * - 26
     - Bias current cold
     - major
     - The current row was judged only at each corner's own temperature, while ``bias_ref`` gave more than 60 µA at tt and −40 °C.
     - The row runs at −40 °C, 25 °C and 125 °C at tt and ss, a span of 1.5 over process and temperature.
       The redrawn core has ``rsil`` and a short ``rppd`` in series, which flattens the slope, and channel lengths of 3.5 µm.
     - The row ``bias_ref_current`` (bench ``bias_ref_dc``) in ``signoff run``, at all six points.
       The hand figure of ``python -m perivolt.reference`` is held to the extracted cell at tt and all three temperatures in ``tests/test_reference.py`` (``doc/bias_ref.rst``, section 9).
   * - 27
     - CML outputs timed as logic
     - major
     - OpenSTA timed ``rx_cml`` ``Y`` into the ``D`` pin of ``sg13g2_dfrbp_1`` with positive slack, while ``Y`` swings only between CML levels and the flip-flop never captured a 0 in ngspice at 1 Gb/s.
     - ``rx_cml`` feeds only ``cml2cmos``.
       Its Verilog model drives X on both outputs unless ``A`` and ``A_N`` form the legal pair, and a netlist check refuses an ``rx_cml`` output on a kit cell input.
     - ``python -m perivolt.netlist`` reads a gate netlist through Yosys and fails on any kit cell input that ``Y`` or ``Y_N`` reaches directly.
       ``tests/test_netlist.py`` runs it on small netlists, among them ``Y`` on ``sg13g2_buf_1`` and ``Y_N`` on the ``D`` pin of ``sg13g2_dfrbp_1``, which must fail.
       ``tests/test_liberty.py`` simulates the generated model in Icarus Verilog over all four input pairs and with X and Z on each input.
       Not built yet: ``cml2cmos``, which the netlist cases stand in for with a black box.
   * - 33
     - Termination with wire resistance
     - critical
     - ``signoff extract`` writes a capacitance-only netlist unless a cell asks for resistance, so ``term_d100`` read 98.4 Ω there and 118.4 Ω (tt) and 125.6 Ω (ss) with its buses extracted with resistance.
     - Every row cell is extracted with resistance, and the termination's buses are wider with more vias.
     - The rows ``term_d100_rdiff`` and ``term_d100_imbalance`` in ``signoff run`` on the netlist extracted with resistance (``parasitics = "rc"`` on ``term_d100``, ``bias_ref`` and ``rx_cml``).
   * - 36
     - Bias spread at a second draw
     - major
     - With 200 samples and another seed the spread of ``IOUT`` exceeded its row.
     - M1, M2 and M5 are drawn at L = 3.5 µm, and the PMOS mirror at 20/2 µm, with 1.75 and 2.7 times their former gate areas.
     - The row ``bias_ref_spread`` (bench ``bias_ref_mc``, 30 samples at tt) in ``signoff run``.
       The second draw ``signoff sim signoff/perivolt.toml bias_ref_mc --samples 200 --seed 20261220`` is a score beside it (``doc/bias_ref.rst``, section 7), to be repeated at each review.
   * - 37
     - Port buffers on CML outputs
     - major
     - The flow's ``buffer_ports`` step put ``sg13g2_buf_1`` on the block's ports, ``rx_cml``'s ``Y`` and ``Y_N`` among them, while the source Verilog shows none.
     - ``DONT_BUFFER_PORTS = 1`` in ``demo/config.mk``, and tests of the block read its routed netlist.
     - ``tests/test_routed.py`` runs ``perivolt/netlist.py`` on the routed ``6_final.v`` of the demonstrator.
   * - 38
     - Row cells under the platform's grid
     - critical
     - With the platform's own grid and row cells fixed so that a VDD stripe covered a Metal2 crossing of the VDD rail, the grid put a via stack on the crossing without a warning, routing and the kit's DRC passed, and LVS of the routed block found ``VBN`` shorted to ``VDD`` and to ``VT``.
       A LEF obstruction does not help, because the grid generator skips those of CLASS CORE masters.
     - The rail bands hold nothing from Via1 up, a net that joins the two halves of a slot crosses under the VDD rail through a gap in the NWell tap, and the demonstrator uses the platform's grid unchanged with each kind of row cell under a VDD and a VSS stripe.
     - ``routed`` in ``signoff run`` on the demonstrator under the platform's ``pdn.tcl``, and ``python -m perivolt.stripes``, which reads the routed block through OpenROAD's database and fails unless each kind of row cell overlaps a TopMetal1 stripe of each net (``tests/test_routed.py``, ``tests/test_stripes.py``).
       The rail-band check of finding 41 covers the positions that the stripes miss.
   * - 39
     - Termination joint in poly
     - critical
     - The least poly crossing of the VDD rail that carries the leg current is 9.8 Ω at tt, and in series with one leg it puts the imbalance near −9%.
     - The legs join inside the cell with nothing in series with one leg alone.
     - ``term_d100`` draws both legs in the lower half, the ``INN`` leg the mirror image of the ``INP`` leg, joined at a shared ``VT`` head on the centre line.
       The rows ``term_d100_imbalance`` and ``term_d100_rdiff`` in ``signoff run`` on the netlist extracted with resistance, and ``tests/test_layout.py``, which holds the two legs to mirror images on every layer.
   * - 40
     - Poly has no resistance in extraction
     - major
     - The kit's Magic rules give GatPoly no resistance class, so a poly strip between two contacts extracts as one node.
     - A crossing that carries current is a kit resistor device in layout and schematic, and plain GatPoly crosses for gate nets only.
     - ``rx_cml`` joins its two tail nodes with the ``rppd`` XRT under the VDD rail, and ``bias_ref`` crosses with its ``rppd`` XR3 and the ``rppd`` links XR4 (``S``) and XR5 (``PG``), each in layout and schematic, so ``lvs`` in ``signoff run`` compares them.
       ``VBN`` crosses in GatPoly in both cells, to gates only.
       Each cell's rows in ``signoff run`` run on the netlist extracted with resistance, and ``doc/rx_cml.rst`` and ``doc/bias_ref.rst`` give each crossing with its resistance.
   * - 41
     - Stripes test few positions
     - minor
     - A stripe's via stack covers a small part of a cell, so the demonstrator alone leaves most of each rail band untested.
     - The project's own rail-band check of every row cell's GDS gates CI.
     - ``python -m perivolt.railband`` in ``tests/test_railband.py``, run on every row cell in ``make test``, with shapes just inside and on the edge of each band on all three rail lines, every barred layer, shapes in subcells, and a missing GDS or cell, which must fail.
       Every row cell passes it.

The fault that removes one segment's only contact from ``esd_dn_sq`` must fail LVS, and the fault that swaps the ``rx_cml`` inputs in layout and schematic must fail ``logic``.
They belong to no finding.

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
     - ``VT`` becomes a demonstrator pin with a stated range of 0.87 V to 0.93 V (finding 20).
       The ``rx_cml`` and demonstrator benches run with AC-coupled inputs and ``VT`` at each end of that range.
     - ``VT`` is a pin of the demonstrator, and ``term_d100_dc`` and ``rx_cml_dc`` run at both ends of the range.
       ``doc/rx_cml.rst`` gives the swing at both ends.
       Not built yet: the demonstrator benches, listed in ``signoff/pending``.
   * - c
     - The ``rx_cml`` rows could pass with an ideal ``VBN``, while a ``bias_ref`` inside its own 40 µA to 60 µA row gives a tail current 1.2 times larger in the block.
     - Every ``rx_cml`` bench drives ``VBN`` from the extracted ``bias_ref`` at the same corner, loaded as in the demonstrator.
     - Every ``rx_cml`` bench takes ``VBN`` from the extracted ``bias_ref`` on a supply of its own, with a second ``rx_cml`` on ``VBN`` as in the demonstrator.
       ``logic``, ``arcs`` and the Liberty characteriser take the same bias through the cell's ``fixture`` in ``signoff/perivolt.toml``.
