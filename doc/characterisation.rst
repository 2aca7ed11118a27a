Characterisation
================

When you run ``make lib``, the characteriser (``python -m gimux.charlib``) simulates the netlist that ``signoff extract`` writes for each cell, with the kit's ``cornerMOSlv.lib`` sections at tt, ss and ff. It reads the pins, functions and three-state conditions from the cell generators, so the arcs and side states follow from the logic, and you never list them by hand. Delays are taken at 50% of the supply and slews from 20% to 80%. Every input is driven by a straight ramp whose full length is the slew over 0.6.

You will see one ngspice process for each arc at each corner. It loads the models once and loops over the grid in a ``.control`` block. A transient holds both edges of the input, and its window is sized from the delays and slews seen at the two extreme grid points, so that a cell of any size is run with windows close to its own delay.

Side states
-----------

For a pin whose sense does not depend on the other inputs, such as a mux data pin, the characteriser runs every side state that makes the output follow the pin at the two extreme grid points, sweeps the slowest of them (both, where the two extremes disagree), and each table entry takes the slower one. For a pin whose sense does depend on them, such as the select of ``gimux_mux2_1``, each side state (reduced to the inputs that matter) gets a timing group of its own with its ``when`` and ``sdf_cond`` and its own power tables, as the kit's muxes have. A group without a condition follows them and takes, at each point, the delay, slew and energy of the slower state. The Verilog model writes the same three paths, two with ``if`` and one with ``ifnone``.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - S to X group
     - Sense
     - State
   * - ``when : "!A0&A1"``
     - positive
     - X follows S
   * - ``when : "A0&!A1"``
     - negative
     - X is the inverse of S
   * - default
     - non_unate
     - the slower of the two at each point

With a single arc for both states, S to X read 158.6 ps for both edges at tt, 174 ps input slew and 1 fF, where the two states give 126.2 ps and 160.0 ps, so a hold check came out 32 ps optimistic. The tables of each state are smooth, while the default steps where the two states change places (its rise_transition at 1 fF goes from 23.4 ps to 48.1 ps near 1.263 ns). A timer that knows the side inputs, as OpenSTA does for inputs tied by ``gimux_tie``, uses the conditional group (``doc/block.rst``).

Energy
------

The energy of an edge is taken from both rails: the mean of the charge that leaves VDD and the charge that reaches VSS, times the supply, less the leakage at the end of the window and less half the load's C V^2, which a timer adds as switching power. Over a rise and a fall the mean adds up to the VDD charge alone, so the sum of the two edges is the supply energy less the load's C V^2, as ``signoff`` compares it. Taken from VDD alone, the charge that the input pushes back into VDD through the PMOS gates made the falling edge of ``gimux_inv_2`` negative at 36 of 49 points.

An input also costs energy when it moves no output (A of ``gimux_tbuf_8`` while the buffer is disabled, or S of ``gimux_mux2_1`` with both data inputs equal). Each such input gets an ``internal_power`` group in its pin for each condition in which this holds, with a table on the input slew alone (``passive_POWER_7x1ds1``). The input is toggled at the first load with the side inputs held, and the output may move no more than 30% of the supply. With no output moving, the charge that the gates push into a rail on one edge is drawn back on the other, so a single edge can read negative, and each edge takes half of the pair. An input whose every edge moves an output (A of ``gimux_inv_2``, EN of ``gimux_tbuf_8``) has no such group, because its energy is already in the output's tables.

Load grid
---------

Every table uses the kit's ``TIMING_DELAY_7x7ds1`` slews. The loads are the template's for a X1 cell. When you give a generator a drive strength N, each load but the first is multiplied by N, as in the kit's stronger cells, so ``gimux_inv_2`` runs to 0.6 pF and ``gimux_tbuf_8`` to 2.4 pF. The first guess of a window takes 40 kohm over N as the drive resistance.

Three-state outputs
-------------------

To make an output three-state, you name its high-impedance condition (``three_state`` in Liberty, ``!EN`` for ``gimux_tbuf_8``) and the gate nets of its pull-up and pull-down devices (``PG`` and ``NG``) in its generator. Each enable input then gives one ngspice job, which writes two timing groups.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Group
     - How it is measured
   * - ``three_state_enable``
     - EN rises with A held, and Z goes from the other rail to A. A switch holds Z at the other rail from the operating point until 10 ps, before EN moves, and is then opened. Delay and slew are taken at Z, as for any arc. ``cell_rise`` is A high and ``cell_fall`` is A low.
   * - ``three_state_disable``
     - EN falls in the same transient, and the device that held Z is turned off. The delay runs from EN at 50% to its gate net at 50% (PG rising for Z held high, NG falling for Z held low), and the transition is that gate's 20% to 80% time. ``cell_rise`` is the release from low (0 to Z) and ``cell_fall`` the release from high (1 to Z), as Liberty files them.

The disable figures do not depend on the load, because a floating output does not move. Note that ``signoff`` does not simulate ``three_state_disable`` groups again (its arcs check says so in a note), so you rely on the project's own second simulation for them (below).

Z's capacitance is measured with the driver off. With EN low and A at each level, the switch drives Z through 10 ohm with the third slew of the grid, and the charge over the swing gives the rise and fall capacitance. The larger of the two input states is written, with the range over both. ``signoff`` asks only that a three-state output has a capacitance, and does not compare its value.

In a state that turns Z off, you will find the leakage taken with Z held low by the switch, because a floating output has no defined operating point.

Second opinions
---------------

``signoff`` simulates again every delay and slew table but the disable groups, every input capacitance, three leakage states and the energy of each pin (rise plus fall). The two figures that it does not simulate, and the split of each energy between its two edges, are checked by tests that simulate the cell a second way.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Second simulation
     - Agreement at tt
   * - Z capacitance of ``gimux_tbuf_8``
     - an AC run with Z at half the supply, EN low, A at each level (``make lib`` and ``pytest tests/test_three_state.py -s``)
     - 11.42 fF against 11.48 fF (test limit 25%)
   * - ``three_state_disable`` of ``gimux_tbuf_8``
     - a separate deck that starts enabled and lets ngspice's ``.meas`` time EN to the gate net, at the third slew and first load (the same run)
     - 125.0 ps against 125.1 ps (0 to Z) and 110.5 ps against 110.4 ps (1 to Z), test limit 2% or 2 ps
   * - S to X of ``gimux_mux2_1``, each side state
     - a separate deck for each state whose delays and slews ngspice's ``.meas`` takes, at the third slew and first load (``pytest tests/test_select_arcs.py -s`` on a fresh clone of ``f3a91e1``)
     - X rising 126.5 ps against 126.4 ps (``!A0&A1``) and 158.7 ps against 158.9 ps (``A0&!A1``), falling 136.4 against 136.8 ps and 171.9 against 171.6 ps, test limit 5% or 2 ps. The two states differ by 32.5 ps.
   * - fall energy of ``gimux_inv_2``
     - a separate deck that integrates both rails with ngspice's ``.meas``, at the third slew and fourth load (``pytest tests/test_energy.py -s``, same clone)
     - 3.548 fJ against 3.539 fJ, test limit 3%, because the rise there is 3.262 fJ and a swapped edge must fail

The two disable groups differ by 13%, and the test's limit of 2% tells them apart, so if the edges are ever swapped, you will see the test fail.

MCML cells
----------

When you run ``make mcml-lib``, the MCML characteriser (``python -m gimux.charlib.mcml``) simulates the netlists that ``signoff extract signoff/gimux_cml.toml`` writes for ``gimux_cml_mux2`` and ``gimux_cml_bias``, at the four corners of ``signoff/gimux_cml.limits.toml``, each with its ``cornerRES.lib`` section. It writes a library of its own at each corner (``build/lib/gimux_cml_CORNER.lib``, named ``gimux_cml_CORNER``) and the pin capacitance table ``build/lib/gimux_cml_pin_caps.csv``, and the Verilog models go to ``build/verilog``. ``make mcml-lib-commit`` copies all of them over the committed files. The model of ``gimux_cml_mux2`` reads an input pair whose two pins are not complementary (A0 equal to A0_N, say) as unknown, so a crossed or tied pair shows as x wherever its pair is selected.

The pins, the function and the complement pairs come from the block generators (``gimux.cells.BLOCKS``). The drive levels, the bias pins and the fixture come from ``signoff/gimux_cml.toml``, so a level or the reference current is changed in that file alone. Each level is evaluated at the corner's supply, and the bias cell is fed by the fixture's own lines, as ``signoff`` feeds it. A true input and its complement are driven together by the same straight ramp between their declared levels, the complement as its mirror image. The arcs hold for that drive, but summed along a path of like gates they read short of the path's delay, because a like gate's true and complement outputs are not mirror images.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - How it is taken
   * - delay
     - from the input at the middle of its declared levels to the output at the middle of its own settled levels, which operating points of the same circuit give with the input low and high
   * - slew
     - 20% to 80% of the output's own swing
   * - window
     - long enough for the output to come within 2% of its swing of its operating point
   * - load
     - the point's load on both outputs of the pair, as ``signoff`` loads them, so one run times the arcs to Y and to Y_N
   * - pin capacitance
     - the charge of each pin's rise and fall over its declared swing; the complement pins are taken in the same runs
   * - energy
     - from both rails as for the CMOS cells, less the static power and half of C V^2 for each of the two loads, and the same figure in the groups of Y and Y_N
   * - leakage
     - the static power of every source in each of the eight input states, the fixture's reference current included, as ``signoff`` counts it

Each edge starts from the operating point in a transient of its own. An edge kicks the bias line through the tail device, and the filter of the bias cell takes nanoseconds to recover, so in a transient that holds both edges the second one depends on how long the first was given. With both edges in one transient, ``signoff``'s arcs check found the S to Y fall at the first load 6.4% short at tt and 9.4% short at ff, and with each edge from the operating point every delay and slew item passes. The same recovery holds an output up to about 1% of its swing off its operating point for some nanoseconds, which is why an output counts as settled at 2%.

Note that at the first load a single-ended output can cross its mid-swing slightly before its input does, so the least delays of the A0 and A1 arcs are a few ps below zero at tt and ss (-3.2 ps for A0 to Y_N rising at tt).

The select arcs get a timing group for each state of A0 and A1 and a default, as the CMOS mux has. An input whose edge moves no output (A0 while S is high, S while A0 equals A1) gets its energy as for the CMOS cells, over the window of the grid's largest load, because no output edge bounds how long the bias line takes to recover. The outputs may then move up to the middle of their declared levels, because a select edge with both data inputs equal lifts the low output of the extracted mux by a quarter to a third of its swing, which is past its logic margin but far from its mid-swing. Note that the energy of such an edge still moves as the window grows beyond the largest load's, because the supply current returns to its static value only over many nanoseconds.

Each data pin has a row for each corner in ``lib/gimux_cml_pin_caps.csv``, with its capacitance with the pair selected (A0 with S low) and unselected. The Liberty carries the selected one, and the table is there for the ring sums.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Pin at tt
     - Selected
     - Unselected
     - Selected when
   * - A0
     - 14.35 fF
     - 10.05 fF
     - S low
   * - A0_N
     - 14.24 fF
     - 10.06 fF
     - S low

The pins VBN of the mux and IB and VBN of the bias cell carry a direction alone, which OpenSTA and Yosys read without a warning (``signoff``'s liberty check, 49 of 49 items). The bias cell has its area and pins and no arcs, because its bench stands in for logic and arcs.

A run of all four corners took 281 s on three workers (13.4 min of CPU time):

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Corner
     - ngspice processes
     - Transients
   * - tt
     - 4
     - 676
   * - ss
     - 4
     - 676
   * - ff
     - 4
     - 672
   * - ss_highres
     - 4
     - 676

Three figures are checked by tests against a second way of working them out. The one-stage delay bench of ``tests/test_mcml_charlib.py`` drives A0 of the extracted mux at tt with both outputs loaded and lets ngspice's ``.meas`` time it, at the third slew and the fourth load. It agrees with the Liberty within 0.53% on both edges of both outputs (A0 to Y rising 97.57 ps against 97.62 ps, test limit 5%). The selected A0 capacitance is 0.848 of W L Cox plus overlap of the data device (14.35 fF against 16.91 fF, test limit 30%), with Cox, the overlap length and the charge length read from the kit's ``sg13g2_lv_nmos_psp`` model card at ``pre_layout = 0``. With its pair unselected the data device forms no channel, so its 10.05 fF is 0.594 of that figure, and that test is a listed miss. The table's A0 capacitance, selected and unselected, is held within 10% of the ``cml_mux2`` bench on the same extracted netlists at tt (14.35 against 14.34 fF and 10.05 against 9.81 fF), which drives A0 from a 50 ps edge.
