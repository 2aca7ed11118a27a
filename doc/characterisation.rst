Characterisation
================

When you run ``make lib``, the characteriser (``python -m gimux.charlib``) simulates the netlist that ``signoff extract`` writes for each cell, with the kit's ``cornerMOSlv.lib`` sections at tt, ss and ff. It reads the pins, functions and three-state conditions from the cell generators, so the arcs and side states follow from the logic, and you never list them by hand. Delays are taken at 50% of the supply and slews from 20% to 80%. Every input is driven by a straight ramp whose full length is the slew over 0.6.

You will see one ngspice process for each arc at each corner. It loads the models once and loops over the grid in a ``.control`` block. A transient holds both edges of the input, and its window is sized from the delays and slews seen at the two extreme grid points, so that a cell of any size is run with windows close to its own delay.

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

``signoff`` simulates again every delay and slew table but the disable groups, every input capacitance, three leakage states and the energy of each pin. You check the two figures it does not simulate with tests that simulate the cell a second way.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Figure
     - Second simulation
     - Agreement at tt, from ``make lib`` and ``pytest tests/test_three_state.py -s``
   * - Z capacitance of ``gimux_tbuf_8``
     - an AC run with Z at half the supply, EN low, A at each level
     - 11.42 fF against 11.48 fF (test limit 25%)
   * - ``three_state_disable`` of ``gimux_tbuf_8``
     - a separate deck that starts enabled and lets ngspice's ``.meas`` time EN to the gate net, at the third slew and first load
     - 125.0 ps against 125.1 ps (0 to Z) and 110.5 ps against 110.4 ps (1 to Z), test limit 2% or 2 ps

The two disable groups differ by 13%, and the test's limit of 2% tells them apart, so if the edges are ever swapped, you will see the test fail.
