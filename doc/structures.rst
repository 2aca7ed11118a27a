Test structures
===============

The test structures measure the library cells on silicon. Each is a ring oscillator built from the cells as they are drawn, and its stage wires are matched, so that the ring's period and the spread of its stage delays tell you about the cell and not about the wiring. A ring is described once as a netlist in ``src/gimux/structures/ring.py``, and its schematic, its layout and a structural Verilog netlist are all written from that description by ``make structures``. The schematic is never read back from the layout.

ring_mux2_1
-----------

``ring_mux2_1`` measures the speed and evenness of ``gimux_mux2_1`` on its data path. Seven mux stages pass A0 to X, and one ``gimux_inv_2`` closes the ring.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Stage
     - Cells and connections
   * - 0
     - Mux ``xm0``. A1 takes the inverter's output ``n7`` and S is the port EN, so the ring runs while EN is high. A0 is tied low, so the ring holds with every mux output low while EN is low.
   * - 1 to 5
     - Interior muxes ``xm1`` to ``xm5``. Each passes A0 from the stage before with S and A1 tied low, and drives net ``n1`` to ``n5``.
   * - 6
     - Mux ``xm6``, which drives the inverter.
   * - 7
     - The closing inverter ``xm7``, driving ``n7``.

Stages 6, 7 and 0 are the closing group, and stages 1 to 5 are the interior stages, whose driver and load are both mux stages. Every mux has its own ``gimux_tie`` for its tied inputs, and every mux output also drives the input of one ``gimux_inv_2`` whose output is left open. The inverter's output drives the readout, a ``gimux_inv_2`` of the same size on the port OUT. So every interior stage has the same driver, the same load (the next mux's A0 and one inverter input) and the same dummy readout input.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Function
   * - EN
     - input
     - High runs the ring, low holds it. Metal2 at the bottom edge.
   * - OUT
     - output
     - The ring's closing net through the readout inverter. Metal2 at the top edge.
   * - VDD, VSS
     - supply
     - Metal2 straps over the row-end taps at both sides, which join the rails of both rows.

A logic simulation of ``build/structures/ring_mux2_1.v`` in Icarus Verilog with the library's models (``tests/test_ring_logic.py``) oscillates with a period of 3.740 ns, the sum of the models' ``specify`` delays around the ring, and holds every stage while EN is low.

Floorplan
---------

The stages sit in folded order on two rows of the template, with a routing channel between the rows. Stages 0 to 3 run from left to right on the lower row and stages 4 to 7 run back from right to left on the upper row. Each stage takes a slot of 20 sites (9.60 um) that holds its tie cell, the mux and the load inverter, and the closing inverter's slot holds the inverter, the readout inverter and fill cells. A dummy slot at both ends of each row, a mux with every input tied low, gives the end stages the same neighbours as the others, and a ``gimux_tap`` closes each row end.

Both rows turn their VSS side to the channel: the lower row is flipped about the horizontal axis and the upper row is mirrored about the vertical one. This is because ``gimux_mux2_1`` has a Metal2 strap of its own over its PMOS half, so the stage wires leave the cells through the NMOS half. Inside each slot the tie's low output is lifted to Metal3 and dropped onto S and the A1 bar, clear of the stage wires, and the mux output branches down to the load inverter on Metal2.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Item
     - Value
   * - rows
     - 2, each 6 slots and 2 taps wide
   * - channel
     - 7.56 um between the rows
   * - size
     - 59.52 x 17.64 um (1049.9 um2 inside the outline; ``signoff``'s area figure, which takes in the tap strips and wells past the outline, is 1109.6 um2)

Matched channel router
----------------------

``src/gimux/router.py`` draws every stage wire from the driver's output to the next stage's input with the same length, the same Metal2 and Metal3 lengths and the same via count. Each wire has a Via1 on both pins and four Via2: a Metal2 leg from the driver into the channel, a Metal3 run, a Metal2 hop, a second Metal3 run and a Metal2 leg to the load. A wire within a row runs out on a deep track and returns on its row's lane, 0.63 um from the row's edge. A wire across the fold crosses the channel, hops back towards its own row and runs away from its load and back, which is the detour that pads it to the others' Metal3 length. The router takes the longest Metal2 and Metal3 of all connections as the targets, sets each wire's deep track and detour from them, and refuses any wire that then differs or comes closer than the metal spacing to another net.

``make structures`` prints every stage wire. For ``ring_mux2_1`` each of the eight is 20.06 um long, with 12.38 um of Metal2, 7.68 um of Metal3, 2 Via1 and 4 Via2. The two folds are ``n3`` and ``n7``, so one interior net crosses the channel.

Equal lengths are not enough on their own, because the extraction counts coupling to every shape within 8 um. The wire across the fold lies in the middle of the channel, and the wires within a row lie near the rows, so the channel's height sets how the two compare. Each figure below is the spread of the extracted capacitance of the interior nets ``n1`` to ``n5``, with the channel set to the height given, from ``signoff extract signoff/structures.toml`` and the sum of the capacitors on each net:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Channel (um)
     - Wire spread (%)
     - ``n3`` against ``n1``
   * - 5.04
     - 2.33
     - 2.1% low
   * - 7.56
     - 0.31
     - 0.3% high
   * - 7.98
     - 0.60
     - 0.6% high
   * - 8.40
     - 0.88
     - 0.9% high
   * - 10.08
     - 1.58
     - 1.6% high
   * - 15.12
     - 5.17
     - 5.2% high

The layout takes 7.56 um.

Figures
-------

The bench ``benches/ring_mux2_1.py`` runs one transient of the extracted ring at each corner, which ``signoff`` starts, and prints the three rows of the specification with the figures behind them. The transient starts from an ``.ic`` that sets the closing group, settles for two periods and measures six, with a maximum step of 2 ps. Delays are taken at half the supply, each stage's from its input's crossing to its output's.

The Liberty period sums the rise and fall delay of every stage from the committed Liberty at that corner. Each stage is taken at its load, the Liberty capacitance of every input on its output net plus the net's routing capacitance, and at the slew that the stage before gives, iterated around the ring until the slews settle. The routing capacitance is the flat net's capacitance less what each cell's own extracted netlist holds on its pin of that net (0.77 fF on X and 1.00 fF on A0 of ``gimux_mux2_1`` and 0.93 fF on A of ``gimux_inv_2``), because the Liberty already carries that pin metal. The wire spread keeps the flat net.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - period (ps)
     - 1936.5
     - 3098.2
     - 1266.6
   * - Liberty period (ps)
     - 1858.8
     - 2971.2
     - 1210.4
   * - period error (%), at most 10
     - 4.18
     - 4.27
     - 4.64
   * - interior delay spread, worse edge (%), at most 2
     - 0.095
     - 0.098
     - 0.103
   * - interior wire capacitance spread (%), at most 1
     - 0.31
     - 0.31
     - 0.31

Each figure is printed by the bench in ``signoff run signoff/structures.toml`` (``build/signoff/structures/spec/ring_mux2_1/CORNER/command.log``). The interior stages' delays, simulated against the Liberty's at the same load and slew:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Stage
     - tt rise (ps)
     - tt fall (ps)
     - ss rise (ps)
     - ss fall (ps)
     - ff rise (ps)
     - ff fall (ps)
   * - 1
     - 127.6 (121.4)
     - 133.9 (130.5)
     - 203.5 (193.3)
     - 215.0 (208.8)
     - 84.4 (80.1)
     - 86.7 (84.1)
   * - 2
     - 127.6 (121.4)
     - 134.0 (130.8)
     - 203.5 (193.3)
     - 215.1 (208.8)
     - 84.4 (80.2)
     - 86.7 (84.1)
   * - 3
     - 127.7 (121.4)
     - 134.0 (130.8)
     - 203.6 (193.4)
     - 215.1 (208.9)
     - 84.4 (80.2)
     - 86.8 (84.2)
   * - 4
     - 127.5 (121.5)
     - 133.9 (130.8)
     - 203.4 (193.4)
     - 214.9 (208.9)
     - 84.3 (80.2)
     - 86.7 (84.2)
   * - 5
     - 127.6 (121.4)
     - 134.0 (130.8)
     - 203.5 (193.4)
     - 215.1 (208.8)
     - 84.4 (80.2)
     - 86.7 (84.1)

The extracted capacitance of each stage net, flat and routing, is the same at every corner:

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 10 10 10 10 10

   * - Net
     - n0
     - n1
     - n2
     - n3
     - n4
     - n5
     - n6
     - n7
   * - flat (fF)
     - 4.184
     - 4.135
     - 4.136
     - 4.148
     - 4.145
     - 4.135
     - 4.346
     - 4.829
   * - routing (fF)
     - 1.483
     - 1.435
     - 1.436
     - 1.448
     - 1.445
     - 1.435
     - 1.716
     - 1.849

The ring runs 4.2 to 4.6% slower than its Liberty sum. The interior mux stages are about 5% slower on the rising edge and 2 to 3% on the falling one than their tables at the same load and slew. The design review found the same direction on an earlier ring and put most of it down to the characteriser's straight input ramp; that cause was not simulated apart here. The closing inverter is 10 to 14 ps slower than its tables at every corner. A trial build with its output leg one LEF track further from its input leg (``CLOSE_OUTPUT`` at 5.28, 2.31 um in ``src/gimux/structures/layout.py``, then ``signoff sim signoff/structures.toml ring_mux2_1 --corner tt``) moved its delay by about 1 ps, so the coupling between the two legs is not the cause. The cause was not found.

Router fault
------------

``tests/faults/router_long_stage.patch`` makes the router draw the wire of ``n2``, an interior net, with an 8 um detour back along its deep track, which adds 16 um of Metal3 to that wire alone, and drops the router's own match check so the longer wire reaches the layout. ``signoff/structures.toml`` names two faults with that patch, one for the wire spread row and one for the delay spread row, and each must fail its row. In the faults check of ``signoff run signoff/structures.toml`` the patched ring's wire spread is 27.7% and its delay spread 2.75 to 2.83% over tt, ss and ff.
