Routed block
============

The routed block shows that the row cells place, abut and route in a real block. Its netlist, ``flow/block/gimux_block.v``, is structural Verilog with two short rings whose outputs share a three-state bus:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Part
     - Cells and connections
   * - data ring
     - Three ``gimux_mux2_1`` switched by A0 and closed by ``gimux_inv_2``. Stage 0 has its select on the port ``stop_data``, and its A1 is low, so the ring stops with its output low while ``stop_data`` is high. The other stages have S and A1 low.
   * - select ring
     - Five ``gimux_mux2_1`` switched by S, with A0 high and A1 low, so each stage inverts and the odd count oscillates. Stage 0 takes its A0 from the port ``run_sel``, which stops the ring while low.
   * - static levels
     - One ``gimux_tie`` gives the high and low levels.
   * - bus
     - Two ``gimux_tbuf_8`` drive the net ``bus`` from the last stage of each ring. Their enables are the ports ``oe_data`` and ``oe_sel``.
   * - output
     - Two ``gimux_inv_2`` in series buffer the bus to the port ``bus_out``.

The end caps and the fill cells are inserted by the flow, so every row cell of the library is placed at least once.

Flow
----

``make block`` runs ``openroad -exit flow/block/block.tcl``, which sources one script for each step, and then ``flow/block/stream.py`` in KLayout. Each step prints its elapsed time, and the whole log is in ``build/block/openroad.log``. It then routes the block a second time on the technology LEF's tracks (see below).

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Step
     - What it does
   * - read
     - Reads the kit's ``sg13g2_tech.lef``, ``lef/gimux_site.lef`` and the committed cell LEF, defines the timing corners tt and ss with ``lib/gimux_tt.lib`` and ``lib/gimux_ss.lib``, and links the netlist.
   * - floorplan
     - Makes five rows of ``GimuxSite``, 40 sites each (19.20 x 25.20 um), with a margin of ten sites at the sides and one row height at the top and bottom. The core origin lies on whole sites and whole Metal1 tracks.
   * - tracks
     - Metal1 to Metal5 get tracks on the template's grid in both directions, at x = 0.24 + 0.48 k and y = 0.21 + 0.42 k. TopMetal1 and TopMetal2 get the pitches of the technology LEF.
   * - taps
     - Places ``gimux_tap`` at the left and right end of every row. Every cell ties its own wells through its tap ring, so no taps are placed inside the rows.
   * - pins
     - Places the block pins on Metal2 and Metal3 tracks at the die edge.
   * - power
     - Joins every VDD and VSS pin to the nets VDD and VSS, draws 0.48 um Metal1 rails over the cells' own rails, and adds vertical Metal4 straps, 1.2 um wide at a 14.4 um pitch, with via stacks down to the rails. The Metal4 straps are the block's power pins.
   * - place
     - Global placement at a target density of 0.85, then detailed placement and a legality check.
   * - fill
     - Fills every gap in the rows with ``gimux_fill_4``, ``gimux_fill_2`` and ``gimux_fill_1``.
   * - route
     - Global and detailed routing on Metal2 to Metal5. Metal1 carries only the cells' own wiring and pins. The step prints the number of violations that the detailed router leaves and fails when it is not zero. The router's report is ``build/block/route_drc.rpt``.
   * - write
     - Writes ``build/block/gimux_block.def`` and ``gimux_block.odb``, and the summary ``build/block/summary.txt``.
   * - extract
     - Extracts the routed nets with OpenRCX and the rules of the kit's platform in the OpenROAD flow scripts (``$FLOW_HOME/platforms/ihp-sg13g2/rcx_patterns.rules``, the file that the flow scripts use), writes ``build/block/gimux_block.spef`` and reads it back for both corners. The rules hold one process corner, so tt and ss share the SPEF.
   * - timing
     - Reads ``flow/block/gimux_block.sdc``, writes the paths to ``build/block/timing_tt.rpt`` and ``timing_ss.rpt``, and adds their delays to the summary. The step fails when a net carries no parasitics or a path is missing.

``stream.py`` reads the DEF with the same LEF files and takes each cell's geometry from ``build/gds``, not from its LEF view. Routing, via, pin and label shapes go to the kit's GDS numbers from the project's layer table in ``src/gimux/tech.py`` (drawing, datatype 2 for pins and 25 for text). Every block pin is streamed on drawn metal as well as on its pin layer, because the kit's rule Pin.f needs drawn metal around each pin shape and the minimum area is measured on drawn metal. A pin that no wire covers therefore still passes both. Before streaming, the DEF is read alone and any layer outside Metal1 to Metal5 and their vias is refused, because the LEF/DEF reader would otherwise drop it with only a warning. The result is ``build/block/gimux_block.gds``. Nothing of the routed result is committed.

Second run on the technology LEF's tracks
-----------------------------------------

The template keeps tracks of its own, offset by half a pitch from those of the technology LEF, which lie at offset 0 with each layer's pitch (Metal1, Metal3 and Metal5 at 0.42 um, Metal2 and Metal4 at 0.48 um). To show that the cells also route on the kit's grid, ``make block`` runs the flow again with ``BLOCK_TRACKS=lef``. The tracks step then takes each layer's pitch and offset from the technology LEF in both directions, and the run stops after the write step, so it is neither extracted nor timed nor streamed. Its output is in ``build/block_lef`` (log, DEF, database, router report and summary). It fails on any routing violation, as the first run does, and ``make block`` prints its violation count, wire length and via count.

Timing
------

The block has no clock, so ``gimux_block.sdc`` times it port to port against a virtual clock of 2 ns, with zero input and output delays. The period only sets the slack in the reports. The inputs are driven with a 0.174 ns slew and the output is loaded with 0.039 pF. These are the third slew and third load of the Liberty's 7 by 7 template, at which the Verilog models and the datasheets give their delays, and they lie inside the tables at every corner. Both rings are broken at stage 0's arc into the loop (S to X of ``sel_0``, A0 to X of ``data_0``) with ``set_disable_timing``, so the timer never chooses a break of its own.

The timing step reports four paths at each corner:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Path
     - What it covers
   * - worst
     - The worst path from any input to any output.
   * - bus
     - From the enables ``oe_data`` and ``oe_sel`` through a ``gimux_tbuf_8`` (EN to Z), the bus and the two output inverters to ``bus_out``.
   * - ring_sel
     - Once round the select ring, from ``sel_0/X`` to ``sel_0/S``, through the select arcs of stages 1 to 4.
   * - ring_data
     - Once round the data ring, from ``data_0/X`` to ``data_0/A0``.

Each ring path is measured with ``set_max_delay -from`` stage 0's output ``-to`` its input, which makes both pins internal start and end points. Because such a start point cuts every path through it, the rings are timed after the worst and bus paths. OpenSTA warns that the pins are no start or end points (STA-1554, STA-1551) before it takes them.

The select arc of ``gimux_mux2_1`` (S to X) can be written as one timing group for each state of A0 and A1, each with a ``when`` condition, beside a default group without one. OpenSTA propagates the levels of ``gimux_tie`` through the netlist and evaluates every ``when`` with them. It disables a conditional arc whose condition is false, and it disables the default arc where a conditional arc between the same pins is true (its constant propagation, class Sim in the source). Stages 1 to 4 of the select ring hold A0 high and A1 low, so OpenSTA times them on the ``A0&!A1`` group alone, and the hand sum of the test takes the same group. Set to 0, the variable ``sta_cond_default_arcs_enabled`` (OpenSTA's command reference, section Variables) would disable every default arc that has conditional arcs beside it, even where no condition is known to hold. The flow leaves it at its default of 1, so a stage without known levels, such as ``sel_0`` with A0 on the port ``run_sel``, is timed on the worse of its default arc and the conditions that are not false. The committed Liberty has these groups (``doc/characterisation.rst``), so the ring path of the select ring is the sum of its ``A0&!A1`` arcs.

``tests/test_block.py`` checks each ring path at tt and ss against its stage delays worked by hand. Each stage's arc is looked up in the Liberty with liberty-parser and interpolated bilinearly, as OpenSTA does, at the slew that the stage before it gives (the first at OpenSTA's slew at stage 0's output) and at the SPEF net capacitance plus the pin capacitances of the loads (the top of each pin's range for the edge, as OpenSTA takes it for the latest arrival). The sum must lie within 10% of OpenSTA's delay. A second case times the routed block with ``tests/cases/block/conditional_select.lib``, a short Liberty whose select arc has a group for each state and whose ``A0&!A1`` group is 40% faster than the default one, and checks that the sum of the ``A0&!A1`` arcs agrees with OpenSTA.

Results
-------

The figures below come from ``.ci/run`` on a fresh clone of commit ``f3a91e1``, from the summary that its ``make block`` printed and from ``build/block/openroad.log`` and ``build/block_lef/openroad.log``. The sums by hand are from ``pytest -s tests/test_block.py`` in the same clone. A test compares the utilisation with the committed LEF sizes and with the same sum worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - core area
     - 483.84 um2 (19.20 x 25.20 um), 5 rows
   * - cells
     - 8 ``gimux_mux2_1``, 2 ``gimux_tbuf_8``, 3 ``gimux_inv_2``, 1 ``gimux_tie``, 10 ``gimux_tap``, 6 ``gimux_fill_4``, 7 ``gimux_fill_2`` and 6 ``gimux_fill_1`` (43 instances)
   * - utilisation
     - 78.0% (cells and taps, 377.40 um2, over the core, fill apart)
   * - routed wire, template's tracks
     - 242 um, of which 109 um on Metal2, 111 um on Metal3 and 21 um on Metal4, and 71 vias. The detailed router's first iteration left 3 violations and its second none.
   * - routed wire, technology LEF's tracks
     - 303 um, of which 122 um on Metal2, 142 um on Metal3 and 38 um on Metal4, and 85 vias. The detailed router's iterations left 9, 2, 2 and no violations.
   * - parasitics
     - 18 nets extracted (70 resistors, 70 capacitors to ground, 51 coupling capacitors)
   * - antennas
     - 31 gate pins on 18 nets, no violation (``python -m gimux.antenna``)

.. list-table:: Path delays
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Path
     - tt (ps)
     - ss (ps)
     - tt by hand (ps)
     - ss by hand (ps)
   * - worst (``run_sel`` to ``bus_out``)
     - 1008.3
     - 1587.1
     -
     -
   * - bus (``oe_sel`` to ``bus_out``)
     - 299.0
     - 450.6
     -
     -
   * - ring_sel, four stages
     - 610.3
     - 981.7
     - 610.8
     - 983.3
   * - ring_data, three stages
     - 270.3
     - 435.1
     - 269.7
     - 434.8

The worst path runs from ``run_sel`` through stage 0 of the select ring (A0 to X), once round stages 1 to 4, through ``drive_sel`` (A to Z) and the two output inverters. Stages 1 to 4 of the select ring are timed on their ``A0&!A1`` arcs. With the case Liberty, whose ``A0&!A1`` group is 40% faster than its default, OpenSTA gives 414.4 ps for the select ring at tt and the sum of the ``A0&!A1`` arcs 407.2 ps (``pytest -s tests/test_block.py`` at ``af2c40e``), which shows that the conditional group and not the default is taken.

``signoff run signoff/gimux.toml`` judges the block under ``[routed]``: it checks that every row cell is used as it is now drawn and runs the kit's DRC and LVS on ``build/block/gimux_block.gds`` against the netlist of ``build/block/gimux_block.odb``. The block's timing, antennas and metal density are not checked there. The project times the block and tests the ring paths as described above, but sets no timing limit. After streaming, ``make block`` runs ``python -m gimux.antenna``, which runs ``check_antennas`` on the routed database and fails on a violation, on no gate at all, or on a count of gate pins that differs from the inputs that carry a gate area. Metal density is not checked.
