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

``make block`` runs ``openroad -exit flow/block/block.tcl``, which sources one script for each step, and then ``flow/block/stream.py`` in KLayout. Each step prints its elapsed time, and the whole log is in ``build/block/openroad.log``.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Step
     - What it does
   * - read
     - Reads the kit's ``sg13g2_tech.lef``, ``lef/gimux_site.lef`` and the committed cell LEF, and links the netlist.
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
     - Global and detailed routing on Metal2 to Metal5. Metal1 carries only the cells' own wiring and pins. The step fails when the detailed router leaves any violation, and its report is ``build/block/route_drc.rpt``.
   * - write
     - Writes ``build/block/gimux_block.def`` and ``gimux_block.odb``, and the summary ``build/block/summary.txt``.

``stream.py`` reads the DEF with the same LEF files and takes each cell's geometry from ``build/gds``, not from its LEF view. Routing, via, pin and label shapes go to the kit's GDS numbers from the project's layer table in ``src/gimux/tech.py`` (drawing, datatype 2 for pins and 25 for text). Before streaming, the DEF is read alone and any layer outside Metal1 to Metal5 and their vias is refused, because the LEF/DEF reader would otherwise drop it with only a warning. The result is ``build/block/gimux_block.gds``. Nothing of the routed result is committed.

Results
-------

The figures below come from ``.ci/run`` on a fresh clone of commit ``e04a9f8`` (2026-12-22). The core area, cells and utilisation are the summary that ``make block`` printed, and the wire lengths are from that run's ``build/block/openroad.log``. A test compares the utilisation with the committed LEF sizes and with the same sum worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - core area
     - 483.84 um2 (19.20 x 25.20 um), 5 rows
   * - cells
     - 8 ``gimux_mux2_1``, 2 ``gimux_tbuf_8``, 3 ``gimux_inv_2``, 1 ``gimux_tie``, 10 ``gimux_tap``, 7 ``gimux_fill_4``, 5 ``gimux_fill_2`` and 6 ``gimux_fill_1`` (42 instances)
   * - utilisation
     - 78.0% (cells and taps, 377.40 um2, over the core, fill apart)
   * - routed wire
     - 262 um, of which 133 um on Metal2, 109 um on Metal3 and 18 um on Metal4. The detailed router's first iteration left 3 violations and its second none.

``signoff run signoff/gimux.toml`` judges the block under ``[routed]``: it checks that every row cell is used as it is now drawn and runs the kit's DRC and LVS on ``build/block/gimux_block.gds`` against the netlist of ``build/block/gimux_block.odb``. The block's timing, antennas and metal density are not checked there, and the project does not check them either.
