Design review
=============

The plan of gimux (gimux architecture) went through seven reviews, and the rows of the tables below come from the document that records them (Design review of the architecture). The first review came before any design work, the second read the plan against the specification, the third worked through the changes that the first two brought in, the fourth read steps 6 to 8 against the cells as built, and the fifth simulated the MCML study's schematics in a chain of its own. The sixth read steps 7 to 10 against the first ring and the MCML blocks, and the seventh simulated the first ring and the MCML bias again, apart from the project. Each row gives the case that failed, how much it costs, the change made to the plan and the test or run that covers it. The CMOS row cells are built and signed off by ``signoff run signoff/gimux.toml``, with their timing views and the routed block. The MCML mux and bias cell are sized, drawn as blocks and characterised, and ``signoff run signoff/gimux_cml.toml`` holds their extracted netlists to every row of the specification at four corners. The first ring, ``ring_mux2_1``, is wired by the matched channel router, and ``signoff run signoff/structures.toml`` holds it to its three rows at tt, ss and ff. A row whose test is not built yet names its entry in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run
   * - R1
     - A spread taken over all ring stages measures the inverter and the stages next to it, not the mux. A planted long wire even made the ring look more even.
     - breaks a requirement
     - Spreads are taken for each edge over interior stages only. Limits are 2% for delay and 1% for wire capacitance, and the router fault is planted on an interior stage.
     - ``signoff run signoff/structures.toml`` holds ``ring_mux2_1``'s interior delay spread for the worse edge to ``ring_mux2_1_delay_spread`` (0.095 to 0.103% at tt, ss and ff) and its interior wire capacitance spread to ``ring_mux2_1_wire_spread`` (0.31%), from ``benches/ring_mux2_1.py`` on the extracted ring. The fault ``tests/faults/router_long_stage.patch`` lengthens the wire of ``n2``, an interior net, by 16 um, and its two named entries are caught by both rows (27.7% and 2.75 to 2.83%). ``tests/test_ring_bench.py`` holds the spreads over the interior stages only, in both orders and just past the locked limits.
   * - R2
     - The MCML select pair sits in triode at the data levels. Sizing it with the saturation form misplaces the tail node, passes a tail margin of about 23 mV at the slow corner and leaves the select path a gain of 0.81.
     - costs much rework
     - The select level uses the triode form (equation 5.7). Every input path, select included, has a gain of at least 1, and the sized schematic is simulated at every corner before layout.
     - ``tests/test_mcml.py`` holds the sizing model against an ngspice operating point of the sized schematic at ss (tail node, and the select pair in triode at data balance). The ``cml_mux2`` bench measures the gain of every input path, select included, and ``signoff run signoff/gimux_cml.toml`` holds the least of them to the row ``cml_mux2_gain`` on the extracted netlist at four corners (1.42 at ss).
   * - R3
     - A five-stage MCML ring with a stage gain of 1.06 does not start, because it needs more than sec(pi/N), which is 1.24 for N = 5.
     - blocks the VCO
     - The ring path is sized to at least 1.1 sec(pi/N) at the slow corner over the whole control range. A start-up bench begins balanced and fails if the amplitude has not grown within a fixed count of periods.
     - The sizing holds every mux path to 1.1 sec(pi/5) = 1.36 at ss (``src/gimux/mcml/sizing.py``), and ``make vco`` starts a five-stage VCO of the sized schematics from its balanced state at ss and ss_highres (``benches/cml_vco.py``). The start-up bench of the extracted ring at every corner waits for ``ring_cml_mux2`` (``plan:test:R3:vco_startup``).
   * - R4
     - Tail current barely tunes the VCO, because with ``rppd`` loads the stage delay stays near 0.69 R C. At low current the ring stops.
     - costs much rework
     - The VCO follows figure 4.9 of the thesis. A differential control voltage on each select pair interpolates between two taps, and the bias current sets the swing only.
     - Tuning bench over a fixed list of control voltages, each also passing start-up. Not built yet.
   * - R5
     - Typical resistors at the slow corner hide the MCML worst case. Low ``rppd`` resistance lowers gain (1.33 to 1.13) and swing (0.283 V to 0.234 V).
     - breaks a requirement
     - The slow corner takes res bcs and the fast corner res wcs in the locked limits. Sizing, the swing pass mark and eta use them.
     - The locked corners of ``signoff/gimux_cml.limits.toml``, which the fit, the sizing and every bench of ``signoff/gimux_cml.toml`` use. Every MCML row is met on the extracted netlist at ss with res bcs, and the MCML Liberty is characterised there (``make mcml-lib``).
   * - R6
     - A two-site CMOS cell has no room for a gate once pSD.j and pSD.i are met at both edges, and a ``gimux_fill_1`` with two side implants breaks pSD.b.
     - costs much rework
     - The template keeps gates 0.45 um from each vertical edge, so the narrowest CMOS cell is three sites. ``gimux_fill_1`` draws its pSD solid. As built, pSD.a makes the keep-out 0.455 um (Row template, Device windows), and a gate with a contacted diffusion column on each side needs four sites, so ``gimux_inv_2`` with two fingers takes five. A trial ``gimux_fill_1`` with two side implants failed pSD.b and pSD.l in the kit's DRC, and ``gimux_fill_2`` passes with them.
     - DRC of every cell and of abutment, run by ``signoff run signoff/gimux.toml``, and the kit's DRC of ``ring_mux2_1``, whose slots abut a tie cell, a mux and an inverter on a flipped row and on a mirrored one, run by ``signoff run signoff/structures.toml``.
   * - R7
     - Characterising every arc, side state and grid point at three corners needs about 28,800 transients and pushes CI past 60 minutes on two cores.
     - blocks the mission
     - Side states are searched at the grid extremes and only the slowest is swept. Both edges share one transient, windows are sized, and ring figures run only inside ``signoff``.
     - CI log of ``make check``, which prints the time of each stage and the number of characterisation transients. So far characterisation covers only ``gimux_tap`` and ``gimux_mux2_1``. The wall time of ``.ci/run`` on two cores is given when each issue is closed.
   * - R8
     - Ring figures were simulated twice, in the build and again by ``signoff``, and a noise sample time of 1 ps made each window costly.
     - costs rework
     - Ring and noise figures come only from the ``signoff`` benches. Noise runs use a 10 ps sample time, a 5 ps maximum step, fixed period counts and the typical corner only.
     - CI log. ``make structures`` builds and extracts ``ring_mux2_1`` and simulates nothing, and its figures come only from ``benches/ring_mux2_1.py`` inside ``signoff run signoff/structures.toml``, one transient at each of tt, ss and ff. The noise runs are not written yet (``plan:test:R8:noise_in_signoff``).
   * - R9
     - ``trnoise`` ignores its seed, so a jitter figure from it changes from run to run.
     - costs rework
     - Jitter uses seeded ``trrandom`` sources. One unseeded ``trnoise`` run of the VCO must agree within three times the interval 1/sqrt(2M).
     - Jitter bench and its ``trnoise`` cross-check. Not built yet.
   * - R10
     - A ``.noise`` run on a ring has no usable operating point, and a converged one would be the metastable state.
     - breaks a requirement
     - Each noise amplitude is calibrated on one stage outside the loop with its input held and checked against kT/C on an RC node. Ring transients start from an ``.ic``.
     - Noise calibration test. Not built yet.
   * - R11
     - MCML outputs never cross half the supply, and ``signoff`` asks only a direction of a block's level pins.
     - breaks a requirement
     - MCML delays and slews are measured at each pin's own mid-swing, in a Liberty of their own at each corner, with a one-stage bench and the ring sum as second opinion.
     - ``make mcml-lib`` times the MCML Liberty between crossings of each pin's own mid-swing, and ``signoff``'s arcs check simulates it again at four corners. ``tests/test_mcml_charlib.py`` holds a one-stage bench on the extracted netlist to the Liberty within 5% at one point. The ring sum is not built yet. Summed along a chain of like gates, the MCML Liberty's single-ended arcs already run well short of the chain, because a like gate's true and complement outputs are not mirror images, so the ring sum fails as the cells stand (``plan:test:R11:mcml_delay_bench``).

Second review of the plan
-------------------------

A second reading of the plan against the specification found four more cases (Design review of the architecture, Second review of the plan). Nothing was simulated for them, and the numbers below were worked by hand. None of the parts they concern is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run
   * - S1
     - No structure switches a mux through its select, although a serialiser holds the data and toggles S. Two muxes with equal A0 delays, one with S-to-X delays of 60 and 60 ps and the other with 60 and 100 ps, give the same rings and the same rows, so a 40 ps edge imbalance on the select path can't be seen on silicon.
     - breaks a requirement
     - Two select rings are added, ``ring_mux2_1_sel`` and ``ring_cml_mux2_sel``. Each has an odd number of stages with A0 high and A1 low, and the previous output drives every S. They carry period, spread and wire rows and an edge-imbalance figure taken from the duty cycle. The select arcs are listed in the delay table.
     - Rows of both select rings, and the select arcs in the delay table. The select rings are not built yet (``plan:test:S1:select_rings``).
   * - S2
     - A second VCO tap taken two stages back arrives with the opposite polarity. With the whole share on it (a = 0, b = 1.36), a cos 36 deg + b cos 72 deg is only 0.42, so the ring dies, and five non-inverting stages with a gain of 1.36 latch. With that tap off (a = 1.36, b = 0) the sum is 1.10.
     - blocks the VCO
     - Each VCO stage interpolates between the previous stage (the fast path) and the previous stage through a delay mux (the slow path). Both paths cross their pair on the way from the previous stage, so they add at every share. The loop then inverts at DC and can't latch.
     - VCO start-up bench at both ends of the control range and at three points between them, at every corner. Not built yet (``plan:test:S2:vco_taps``).
   * - S3
     - The swing bound sqrt(2) (VGS - Vth) must be met by the one-sided peak I R, but a bench may measure the peak-to-peak 2 I R instead. With VGS - Vth = 0.20 V the bound is 0.283 V, and with I R = 0.24 V such a row reports 1.70 and passes, although the true ratio is 0.85.
     - breaks a requirement
     - The locked row ``cml_mux2_swing`` takes the swing as the smaller one-sided differential peak abs(Y - Y_N) and divides it by the bound taken at balance. This follows *Design and Optimization of MOS Current-Mode Logic Circuits Using Mathematical Programming*, section 2.2.3 (Output DC voltage). The ``levels`` of the cell use the same definition.
     - ``tests/test_mcml.py`` works the hand case through the swing ratio and through a square wave of plus and minus 0.24 V, and gets 0.85. The row ``cml_mux2_swing`` takes the smaller one-sided peak in ``benches/cml_mux2.py``.
   * - S4
     - No MCML library covers slow devices with high ``rppd`` resistance. There R C can reach 1.1/0.9 = 1.22 times its value in the slow library, and the mid-swing input level sits I R/2 lower, which leaves the least tail headroom.
     - breaks a requirement
     - The MCML cells are signed off in ``signoff/gimux_cml.toml`` with a fourth corner, ss_highres (ss, 1.08 V, 125 C, res wcs), whose Liberty is the longest-delay library. The tail margin is a row at every corner.
     - Row ``cml_mux2_tail_margin`` is met on the extracted netlist at ss_highres (80.2 mV, ``signoff run signoff/gimux_cml.toml``), where the sizing checks it. ``lib/gimux_cml_ss_highres.lib`` is the longest-delay MCML library (A0 to Y at a fan-out of three, 94.5 ps against 83.4 ps at tt), and the arcs check runs on it.

Review of the plan's changes
----------------------------

The changes above were then worked in ngspice on the kit's models (Design review of the architecture, Review of the plan's changes). The runs used a stand-in MCML mux with 8 um pairs at 0.13 um, an 8/0.5 um tail, 9 um ``rppd`` loads and 150 uA, not a gimux cell, and the figures below come from that stand-in.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run
   * - V1
     - The All-MUX level generator of figure 4.8(d) of the thesis (S = Y, A0 = Y_N, A1 = Y) has a stable balanced state, because its linear terms cancel there. At tt both outputs sit at 1.029 V, kicks below 0.15 V die away, and at every corner it powers up with less than 40 nV between its outputs. A select ring fed from it does not oscillate.
     - blocks the design
     - Static levels are made as in figure 3.2 of the thesis. The rails drive a like gate, and a second like gate restores the levels, which gave 0.30 V at ss to 0.41 V at ff on the stand-in. A row reads the differential of the level source from an operating point with no initial condition.
     - ``make vco`` prints the level source's differential from an operating point with no initial condition at ss and ss_highres. The row ``cml_levels_swing`` at every corner comes with the rings (``plan:test:V1:cml_levels_swing``).
   * - V2
     - At its ends the VCO is not a plain ring of Liberty arcs. At the fast end the toggling delay muxes couple through the Cgd of the unselected pair and make the period 12.6 to 12.7% longer at every corner. An MCML data pin loads 12.6 fF when its pair is selected and 8.1 fF when it is not, which shifts a ring's period by 14%.
     - breaks a requirement
     - The select of the delay mux is a static mode input, so the fast end is checked in measure mode with the unselected inputs held. The ring sum takes each load pin at its capacitance in its actual select state, and the characteriser measures both values beside the Liberty.
     - ``make vco`` runs the schematic VCO in measure mode at the fast end. The ``cml_mux2`` bench prints the A0 capacitance with its pair selected and unselected (13.4 and 8.2 fF at tt). ``make mcml-lib`` writes both capacitances of every data pin beside the Liberty in ``lib/gimux_cml_pin_caps.csv`` (14.35 and 10.05 fF for A0 at tt), and the Liberty carries the selected one. The ring row waits for ``ring_cml_mux2`` (``plan:test:V2:vco_select_state_caps``).
   * - V3
     - CI signed off two configurations while the plan had three, so the MCML mux was not signed off at all. The ring budget also counted one run for each ring, where the VCO needs 20.
     - breaks a requirement
     - ``make check`` runs ``signoff run`` on every configuration file under ``signoff/`` that exists. Today that is ``signoff/gimux.toml`` alone. ``signoff/gimux_cml.toml`` and ``signoff/structures.toml`` are not written yet and have the pending rows ``plan:config:gimux_cml`` and ``plan:config:structures``. The budget counts the 20 VCO runs and gives ``signoff/gimux_cml.toml`` a separate share.
     - ``make check`` runs ``signoff run`` on ``signoff/gimux.toml`` and ``signoff/gimux_cml.toml``, and prints the time of each. ``signoff/structures.toml`` is not written yet (``plan:config:structures``).

Review of steps 6 to 8 against the built cells
----------------------------------------------

A fourth review read the plan, the lock and ``signoff help`` against the cells as built, and probed the CMOS rings with the extracted cells and the VCO with the stand-in MCML mux (Design review of the architecture, Review of steps 6 to 8 against the built cells).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run
   * - T1
     - A locked corner takes no parameters, so the MCML ``levels`` must be one expression in ``vdd``, while ss and ss_highres share 1.08 V with swings of 0.311 and 0.378 V. Levels fitted to ss give a VCO period error of -10.8% at ss_highres.
     - breaks a requirement
     - The input levels take the ss_highres swing and the characteriser drives exactly those. The output levels are the logic margins at ss, and the swing pass mark stays in ``cml_mux2_swing`` alone.
     - ``signoff/gimux_cml.toml`` declares the inputs at ``vdd - 0.38`` and the outputs at ``vdd - 0.23`` and ``vdd - 0.08``, from ``src/gimux/mcml/sizing.toml``, and ``tests/test_mcml.py`` holds the two equal. ``tests/test_mcml_charlib.py`` holds the characteriser's drive levels to the configuration at every corner, and ``signoff``'s arcs check simulates the MCML Liberty again at those levels at all four corners. The row ``ring_cml_mux2_period`` waits for the VCO (``plan:test:T1:cml_levels_arcs``).
   * - T2
     - The Liberty period counted each cell's pin metal twice, once in the cell's extracted netlist and again in the flat net, which moves the data ring's error from +3.3 to +3.8% to -4.4 to -5.1%.
     - breaks a requirement
     - A stage's routing capacitance is the flat net's less each cell's own capacitance on that pin. The wire spread row keeps the flat net.
     - ``benches/ring_mux2_1.py`` takes each stage's routing capacitance as the flat net's less each cell's own extracted capacitance on its pin (0.77 fF on X and 1.00 fF on A0 of ``gimux_mux2_1``, 0.93 fF on A of ``gimux_inv_2``), and ``signoff run signoff/structures.toml`` holds the error to ``ring_mux2_1_period`` (+4.18, +4.27 and +4.64% at tt, ss and ff). ``tests/test_ring_bench.py`` works the subtraction by hand on a small flat netlist and a two-stage sum by hand and against OpenSTA, and ``tests/test_router.py`` holds one stage net's routing capacitance against plates of the drawn route. The select ring's row waits for ``ring_mux2_1_sel``.
   * - T3
     - At the VCO's slow end the unselected A0 pairs toggle one delay-mux delay ahead of A1 and lengthen the period by 5.1%, which leaves about 2% of the 10% limit against a Liberty sum.
     - breaks a requirement at a limit
     - Sizing holds the slow-end error of the sized schematic to 6% at all four corners.
     - ``make vco`` prints the schematic VCO's periods at both ends. The error against the Liberty sum waits for the MCML Liberty (``plan:test:T3:vco_slow_end_error``).
   * - T4
     - Characterisation cost 0.26 s of CPU per transient, not 0.05 to 0.1 s, and the VCO needs 48 runs, which put CI at about 59 minutes on two cores.
     - breaks the budget
     - Characterisation is bounded at 3,700 transients, the loads of a slew share a transient before step 9, start-up runs stop once grown, and the budget table is restated.
     - CI log of ``make check``, with the characteriser's transient count, and the two-core run given when each issue is closed. The MCML Liberty took the count past the bound of 3,700, which the plan has since restated as 6,000 (W4 below).
   * - T5
     - The select ring's edge imbalance is 33 to 36% off the S arc's fall less rise in Liberty, while the period agrees within 1.6%.
     - a check that would fail a good design
     - The two are compared in ps, within 4% of one stage delay.
     - Waits for ``ring_mux2_1_sel`` (``plan:test:T5:edge_imbalance_ps``).

Review of the MCML study against a second simulation
-----------------------------------------------------

A fifth review simulated the committed MCML schematics in a chain of its own and searched 182 other sizings in ngspice at all four corners under the same bounds (Design review of the architecture, Review of the MCML study against a second simulation). The sizing was redone as the plan now says, and the figures below come from ``make mcml-sizing`` and the study (``doc/mcml_study.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run
   * - U1
     - The objective's load was two data gates and two drains, 27.5 fF at tt, where the output node carries about 50 fF, so the predicted delay was 39 to 43% short at every corner.
     - breaks a requirement
     - The objective's load is the whole output node, with each fan-out pin at its charge over the swing.
     - The load is every fan-out pin at a charge per width measured on a reference pair in the chain at each corner, the overlaps, the drains and the ``rppd`` end (46.5 fF at tt). ``tests/test_mcml_sizing.py`` holds the load to a hand sum, the ``rppd`` end to the kit's capacitance by hand, and the prediction to the chain's delay at every corner: +8.0, -1.3 and +7.2% at tt, ss and ss_highres, and +12.3% at ff, which is listed (``test:mcml:predicted_delay_ff``).
   * - U2
     - The tail and select sizes were trimmed after the optimisation, which could not see them, and the data pair was rounded to 4 um fingers. A sizing with one 3 um data finger and a 96 by 1 um tail met the gain and tail margin and gave 57.1 ps at a fan-out of three, against 80.9 ps. Its mirror error was not simulated.
     - a weaker design than the method allows
     - The discrete choices are enumerated inside the search, and a short list is simulated at every corner, mirror error included.
     - ``make mcml-sizing`` searches 2, 3 and 4 um data fingers, select and tail counts and 1, 1.5 and 2 um tails, and simulates twelve candidates at four corners (``[[candidate]]`` in ``src/gimux/mcml/sizing.toml``, and the study's short list). The review's sizing, simulated with ``python -m gimux.mcml.sizing --simulate 1 3 6 24 1 11.21``, gives 56.6 ps but a mirror error of 13.6% at ff, past the row's 10%, so it is refused. The chosen sizing gives 79.5 ps. ``tests/test_mcml_sizing.py`` checks the choice on stub candidates that the model and ngspice rank apart, in both orders, and one just past the tail margin.
   * - U3
     - The delay bench drove the driver gate from an ideal 50 ps ramp and left the load gates unloaded: 68.1 ps at tt where the chain of figure 5.10 gives 64.1 ps.
     - a figure off by more than the sign-off tolerance
     - The delay bench is the figure 5.10 chain, at fan-outs of two and three.
     - The ``cml_mux2`` bench prints the chain's delay at fan-outs of two and three, and ``tests/test_mcml.py`` holds the fan-out of two to a chain that the test writes itself and ngspice measures, within 3% at tt (63.1 against 63.2 ps).

Library review of the built views
---------------------------------

A library review of the built views and a larger block placed and routed from them found six faults in the built cells, which the plan names as repairs and not as faults of the plan (Design review of the architecture, Review of steps 6 to 8 against the built cells, last paragraph). Each is covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fault
     - Repair
     - Test or run
   * - The select arc of ``gimux_mux2_1`` mixed both side states, 158.6 ps for both edges where they are 126.2 and 160.0 ps.
     - One timing group for each side state with its ``when`` and ``sdf_cond``, and a default that takes the slower one. The Verilog model has the same paths.
     - ``tests/test_select_arcs.py`` (each state against its own ngspice run, the states 20 ps apart, the senses, the default), and ``signoff``'s arcs check on every group.
   * - Energy was taken from VDD alone, and ``gimux_inv_2`` fall energy was negative at 36 of 49 points. No input had internal power.
     - Energy from both rails, and input-pin internal power in every state in which the input moves no output.
     - ``tests/test_energy.py`` (no negative entry at any corner, a second simulation of the inverter's fall energy), and ``signoff``'s energy items.
   * - No LEF pin had antenna areas.
     - ``ANTENNAGATEAREA`` and ``ANTENNADIFFAREA`` from the generators' devices.
     - ``tests/test_antenna.py``, and ``python -m gimux.antenna`` in ``make block``.
   * - The mux model gave x for an unknown select with equal data inputs.
     - The model is written as the sum of every prime implicant of the function.
     - ``tests/test_select_arcs.py::test_iverilog_select_unknown``, with and without ``-gspecify``.
   * - 8 of 11 signal pins had no Via1 access on the technology LEF's tracks.
     - Pin shapes that reach a Metal2 track of both grids.
     - ``make access`` and ``tests/test_pin_access.py`` (own check and OpenROAD's pin access), and the second routing run of ``make block`` on the technology LEF's tracks.
   * - Block pins were streamed on pin layers only.
     - Every block pin is streamed on drawn metal too.
     - ``tests/test_block.py::test_stream_puts_an_uncovered_pin_on_drawn_metal``.

Review of steps 7 to 10 against the first ring and the MCML blocks
------------------------------------------------------------------

A sixth review read the plan against the project at 4de1be2 and ran ngspice on copies of the committed extracted MCML netlists with the project's own bench code (Design review of the architecture, Review of steps 7 to 10 against the first ring and the MCML blocks). None of the fixes is built yet, and each row names its entry in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run
   * - W1
     - The floorplan folds only even stage counts, so ``ring_mux2_1_sel`` (seven muxes and no inverter) and both five-stage MCML rings are refused. A select ring also has no closing group, while its spread rows are taken over interior stages.
     - blocks steps 7 and 8
     - An odd ring folds onto two rows of (N + 1)/2 columns, with a dummy stage in the slot left empty. In a select ring, stage 0 and the stage that drives it are the closing group.
     - Floorplan test with five and seven stages, and the rows of ``ring_mux2_1_sel``. Not built yet (``plan:test:W1:odd_fold``). ``tests/test_router.py`` still holds the refusal of an odd count.
   * - W2
     - An unrouted VCO of extracted cells runs 6.2 to 12.4% longer than its MCML Liberty sum at the fast end and 16.8 to 19.0% at the slow end, past the 10% row before any routing. The error is largest at ss, where the declared 0.38 V input swing is furthest from the ring's 0.30 V.
     - breaks a requirement
     - The bias cell regulates the swing to k vdd, so that one set of levels is exact at every corner, and the MCML characterisation takes a like gate's edge. The unrouted VCO of extracted cells is the test of the MCML sum, within 6% at both ends and four corners, before the VCO is drawn.
     - Unrouted VCO bench at four corners, and the row ``ring_cml_mux2_period``. Not built yet (``plan:test:W2:unrouted_vco_sum``).
   * - W3
     - Adjacent differences of a cycle-to-cycle figure share a period, so the interval 1/sqrt(2M) is too narrow. Of 20,000 simulated pairs of good runs, 8.8% differed by more than three intervals at any M.
     - a check that fails a good design
     - The interval is 1.22/sqrt(2M), and the ``trnoise`` run agrees within 3 x 1.22 x sqrt(2)/sqrt(2M).
     - Jitter test on a synthetic period sequence of known variance. Not built yet (``plan:test:W3:jitter_interval``).
   * - W4
     - Characterisation already runs 4,323 transients against a bound of 3,700, the seven-load transient costs 3.2 times the CPU on the MCML mux, and the jitter and VCO rows at measured rates put the whole run at 55 to 63 minutes on two cores.
     - breaks the budget
     - The budget is restated from measured rates. Characterisation is bounded at 6,000 transients, MCML arcs take both edges in one transient once VBN settles within 2 ns, the seven-load transient is for the CMOS cells only, VCO runs hold about 10 ns of settled periods, and jitter runs M = 100 at tt with the VCO at its fast end.
     - ``.ci/run`` under ``taskset -c 0,1`` at every issue, whose time and transient count are given when the issue is closed. The methods wait for the regulated bias and the rings (``plan:test:W4:budget_methods``).
   * - W5
     - W L Cox plus overlap can't hold for an unselected MCML data pin, whose devices form no channel: 10.05 fF extracted against 16.9 fF at tt.
     - a check that fails a good cell
     - The second opinion of an unselected pin is its overlap alone, W (Cgso + Cgdo), 10.3 fF at tt.
     - Test of the unselected pin against its overlap, beside the listed miss ``test:mcml_charlib:unselected_a0_by_hand``. Not written yet (``plan:test:W5:unselected_pin_overlap``).

Second simulations of the first ring and the MCML bias
------------------------------------------------------

A ring probe of the extracted cells and a study of the bias cell were each written apart from the project (Design review of the architecture, Second simulations of the first ring and the MCML bias). None of the fixes is built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - id
     - failing case
     - severity
     - fix in the plan
     - test or run
   * - X1
     - ``ring_mux2_1`` runs 4.2 to 4.6% longer than its Liberty sum. The closing ``gimux_inv_2`` carries about 12 fF, inside the first grid cell of 1 to 46.8 fF, where bilinear interpolation reads it 7.4 and 8.6 ps fast at tt, and a real mux edge adds 4.4 and 7.5 ps over a ramp of the same slew.
     - a figure that a finer method would move
     - Indexes are spaced over the range each cell is used in, interpolation is within 2% or 1 ps at the centre of every grid cell, and the input edge is a like gate's, declared as ``[models] waveform``.
     - Interpolation at grid-cell centres of the inverter, the mux and the three-state buffer at tt, and the row ``ring_mux2_1_period``. Not built yet (``plan:test:X1:liberty_indexes``). Until then the delay table and the datasheet of ``gimux_inv_2`` say that its fan-out-of-three figures, read in the same grid cell, are short of the cell.
   * - X2
     - The fast 3 um data sizing is refused because the diode reference runs its tail 13.6% above the reference at ff. An accurate mirror lowers the tail margin at ss_highres from 52.0 to 40.4 mV, and a 32-finger tail restores it.
     - a weaker design than the method allows
     - The bias cell holds the reference drain at the tail's drain voltage with a replica, and the sizing's tail range reaches past 24 fingers.
     - Mirror error at four corners, and the sizing's short list. Not built yet (``plan:test:X2:replica_bias``).
   * - X3
     - The fast sizing swings 471 to 528 mV against the declared 0.38 V input levels, and the swing follows the ``rppd`` corner, so no one set of levels fits every corner. After an S edge VBN has a slow part that decays over 6 to 7 ns, so an edge's energy depends on its window.
     - breaks a requirement
     - The bias cell regulates the swing to k vdd, and VBN settles within 0.1 mV in 2 ns.
     - Swing at four corners against the declared levels, VBN after an S edge, and ``signoff``'s arcs check of the S energy at ss_highres, which is open now as ``gimux_cml:arcs:gimux_cml_mux2/ss_highres/energy/S``. Not built yet (``plan:test:X3:regulated_swing``).
