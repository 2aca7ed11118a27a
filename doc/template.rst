Row template
============

Every CMOS cell of gimux is drawn on one template, written in ``src/gimux/template.py``. Each number below was set against the kit's DRC rules (SG13G2 layout rules, main and extra rules, in the kit's DRC documentation folder). The rule names and values used by the generators are in ``src/gimux/tech.py``. Lengths are in um, and y runs from the bottom edge of the cell.

Frame
-----

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - number
     - value
     - rule or reason
   * - cell height
     - 5.04
     - 12 Metal1 tracks of 0.42. A track holds a wire of M1.a = 0.16 and a space of M1.b = 0.18 (0.34), and a 0.42 pitch leaves room for a 0.29 via landing.
   * - Metal1 tracks
     - 0.21 + 0.42 k
     - track centres, k = 0 to 11
   * - site ``GimuxSite``
     - 0.48 x 5.04
     - One Metal2 track per site, centred at 0.24 + 0.48 k. A Metal2 wire of M2.a = 0.20 and a space of M2.b = 0.21 take 0.41. Cells are a whole number of sites, and the generator refuses any other width.
   * - VSS and VDD rails
     - 0.48 wide, centred on y = 0 and y = 5.04
     - Metal1, fixed width in every cell. They cover the outer tap strips and enclose their contacts by 0.16, above M1.c1 = 0.05.

Tap rings
---------

Each cell draws a closed ``ptap1`` ring around its NMOS half and a closed ``ntap1`` ring around its PMOS half. The side strips are centred on the vertical edges, so each cell holds half of a side strip, and two cells that abut complete it. ``gimux_tap`` fills both rings with tie diffusion and ties them to the rails with a column of contacts.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - edge
     - value
     - rule or reason
   * - outer ptap strip, Activ
     - -0.15 to 0.15
     - a contact of Cnt.a = 0.16 on the rail line, enclosed by Cnt.c = 0.07 on each side
   * - outer pSD
     - -0.18 to 0.18
     - pSD.c1 = 0.03 enclosure of the strip; 0.36 wide, above pSD.a = 0.31
   * - inner ptap strip, Activ
     - 1.69 to 1.85
     - 0.16 wide, above Act.a = 0.15
   * - inner pSD
     - 1.62 to 1.93
     - 0.31 wide, set by pSD.a = 0.31; it encloses the strip by more than pSD.c1
   * - NWell, lower edge
     - 2.09
     - NW.f = 0.24 from the inner ptap strip at 1.85
   * - inner ntap strip, Activ
     - 2.33 to 2.49
     - NW.e = 0.24 inside the NWell edge
   * - outer ntap strip, Activ
     - 4.89 to 5.19
     - centred on the VDD rail, like the outer ptap strip
   * - NWell, upper edge
     - 5.43
     - NW.e = 0.24 above the outer ntap strip
   * - side Activ strips
     - 0.12 each side of a vertical edge
     - 0.24 wide in two abutted cells, above Act.a
   * - side pSD strips
     - 0.155 each side of a vertical edge
     - 0.31 wide in two abutted cells, which is pSD.a
   * - NWell at the sides
     - 0.36 beyond each vertical edge
     - NW.e = 0.24 beyond the side ntap Activ at 0.12

Device windows
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - limit
     - value
     - rule or reason
   * - gate keep-out at each vertical edge
     - 0.455
     - pSD.j = 0.30 from the side pSD strip at 0.155 for an NMOS gate, and pSD.i = 0.30 for a PMOS gate inside the PMOS pSD, which starts at 0.155 too. The plan (design review R6) gives 0.45. The side pSD strip can't be narrower than half of pSD.a, so the rule forces 0.455, and the template uses it.
   * - diffusion keep-out at each vertical edge
     - 0.335
     - pSD.d = 0.18 from the side pSD strip to NMOS Activ
   * - NMOS Activ, lower edge
     - 0.51 or higher
     - pSD.j = 0.30 from the outer pSD at 0.18 gives 0.48; the template adds 0.03
   * - NMOS Activ, upper edge
     - 1.32 or lower
     - pSD.j = 0.30 below the inner pSD at 1.62
   * - PMOS pSD
     - 2.52 to 4.86
     - pSD.d1 = 0.03 from the inner and outer ntap strips
   * - PMOS gate ends
     - 2.82 to 4.56
     - pSD.i = 0.30 inside the PMOS pSD

No GatPoly crosses from the NMOS half to the PMOS half, because the closed rings lie between them: a poly line over the inner tap strips would make a device there. Each input therefore has an NMOS gate and a PMOS gate with a contact pad each, joined in Metal1 or Metal2.

``tests/test_template.py`` checks these invariants on every cell that the build makes: whole sites, the rail width, the same NWell, pSD and tap edges in every cell, both rings closed, and no gate inside the keep-out. The kit's DRC of each cell and of abutment is run by ``signoff run signoff/gimux.toml``.

Cells
-----

``gimux_tap`` is two sites (0.96 x 5.04, 4.838 um2).

``gimux_mux2_1`` is ten sites (4.80 x 5.04, 24.192 um2); the kit's ``sg13g2_mux2_1`` is 18.14 um2. It has twelve devices: an inverter on S that makes SB, two NMOS stacks (SB with A0, S with A1) and two PMOS stacks (S with A0, SB with A1) onto an inner node, and an output inverter; NMOS are 0.74 wide, PMOS 1.12, all 0.13 long. The generator places them on thirteen columns of the placement grid (``src/gimux/grid.py``), centred in the cell, so the inner node's drain column lies midway between Metal2 tracks 4 and 5 and the A0 and A1 gates lie 0.015 from those tracks. A0 and A1 are pins on Metal2 on tracks 4 and 5, with a via on each of their gate pads. Because the halves can't share poly, S and SB each need their own pads, and the NMOS and PMOS orders of the gates can't both keep every channel of Metal1 planar. SB therefore reaches its NMOS gate on Metal1 track 2 below the pads and its PMOS gate on track 7 above them, and S joins its gates on track 4 between the pad rows. The PMOS drain of the inner node crosses the right VDD tie on Metal2 to a via on the output inverter's PMOS pad. S and X are pins on Metal1, and X is widened between the pad rows to take a Via1 on Metal2 track 8. Every pin also reaches a track of the technology LEF's grid, as the section on routing tracks below describes. The extra pads and the 0.455 keep-out at each edge account for most of the area above the kit's cell.

Its output inverter has the kit cell's sizes, NMOS 0.74 and PMOS 1.12, so its drive is that of an X1 cell. One probe run, ``ngspice -b tests/cases/mux2_1_vs_kit.sp`` after ``make check`` (tt, 1.2 V, 25 C, S = A1 = 0, 40 ps input ramps, 5 fF load), gave these A0 to X delays at 50%:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - netlist
     - rise, ps
     - fall, ps
   * - ``gimux_mux2_1``, extracted by ``signoff``
     - 88.7
     - 103.3
   * - ``sg13g2_mux2_1``, the kit's schematic netlist
     - 92.4
     - 115.5
   * - ``sg13g2_mux2_1``, the kit's typical Liberty, interpolated by hand at 0.024 ns and 0.005 pF
     - 92.6
     - 112.7

The third row is a hand interpolation of the kit's tables at the probe's slew and load, which agrees with the simulated kit cell within 3%. The probe is not part of CI; the characteriser of the next step will measure these arcs for every corner.

``gimux_inv_2`` is five sites (2.40 x 5.04, 12.096 um2). Each row has two fingers around a shared drain, NMOS 0.74 and PMOS 1.12 per finger, all 0.13 long. Three sites can't hold a contacted gate, and four hold only one, so two fingers take five. The fingers of each row are joined in GatPoly to one pad over the left source column, and a Metal1 wire over that column joins the two pads into the input A. The output Y is a Metal1 strap up the shared drain column, under Metal2 track 2. The source contacts below and above the pads stop short of them to keep M1.b.

``gimux_tie`` is five sites (2.40 x 5.04, 12.096 um2) with four devices of the same sizes. A diode-connected NMOS holds node NL near VSS and turns on the PMOS that drives HI, and a diode-connected PMOS holds node PH near VDD and turns on the NMOS that drives LO, so no gate is tied to a rail. NL uses the left gate column and PH the right one in both rows, so the two nodes never cross.

``gimux_fill_1``, ``gimux_fill_2`` and ``gimux_fill_4`` are one, two and four sites and hold only the frame. In ``gimux_fill_1`` the two side pSD strips would be 0.17 apart, below pSD.b = 0.31, and the kit's DRC also reports pSD.l (enclosed area 0.25 um2) there, so its NMOS half has one solid pSD from the outer strip to the inner strip. The strips of ``gimux_fill_2`` are 0.65 apart and pass DRC and abutment without it.

One probe run, ``ngspice -b tests/cases/inv_2_tie_probe.sp`` after ``signoff extract`` of both cells (tt, 1.2 V, 25 C, 40 ps input ramps), gave these figures:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - quantity
     - value
   * - ``gimux_inv_2`` A to Y at 50%, 20 fF, fall and rise
     - 40.2 ps and 46.6 ps
   * - ``sg13g2_inv_2``, the kit's schematic netlist, same conditions
     - 39.8 ps and 45.9 ps
   * - ``gimux_inv_2`` output transition 20% to 80%, fall and rise
     - 34.4 ps and 46.3 ps
   * - ``gimux_tie`` HI and LO, unloaded
     - 1.200 V and 8.5 nV
   * - ``gimux_tie`` HI and LO, with 10 uA drawn from each
     - 1.182 V and 10.1 mV
   * - ``gimux_tie`` NL and PH, unloaded
     - 51.9 mV and 1.174 V
   * - ``gimux_tie`` supply current, unloaded
     - 30 pA
   * - ``gimux_tie`` HI and LO 4 ns after a 1 ns supply ramp from 0 V
     - 1.200 V and 8.2 uV

``gimux_tbuf_8`` is eighteen sites (8.64 x 5.04, 43.546 um2); the kit's ``sg13g2_ebufn_8`` is 45.36 um2 and has an active-low enable, while ours drives Z from A when EN is high. An inverter makes ENB from EN, a NAND2 of A and EN drives the gates of the output PMOS, and a NOR2 of A and ENB drives the gates of the output NMOS. The output stage has eight NMOS fingers of 0.74 and eight PMOS fingers of 1.24, and every predriver device is a single finger of the same widths, all 0.13 long. The PMOS are 1.24 rather than the mux's 1.12 because the PG wire runs across the PMOS row between the low landings and the VDD contacts, which are kept at the top of their columns.

Its columns come from the placement grid (31 columns). The output gates are joined by GatPoly bars along both pad rows and contacted in one column next to the predrivers, so that Z can cross the cell in every other output column. A Metal1 block between the output rails joins those columns and is the Z pin. ENB crosses the cell outside the first diffusion column and runs under the NMOS pads to the NOR2. The NAND2's NMOS drain reaches PG, and the NOR2's drains reach the NG bar, over short Metal2 hops.

One probe run, ``ngspice -b tests/cases/tbuf_8_transient.sp`` on the netlist that ``signoff extract`` writes (tt, 1.2 V, 25 C, input ramps of 0.29 ns from rail to rail, which is the kit's 0.174 ns slew between 20% and 80%), gave these delays at 50%:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - load
     - A to Z rise, ps
     - A to Z fall, ps
     - EN to Z rise, ps
     - EN to Z fall, ps
   * - 0.33 pF
     - 281
     - 278
     - 280
     - 310
   * - 0.5 pF
     - 335
     - 327
     - 334
     - 358
   * - 0.54 pF
     - 348
     - 338
     - 346
     - 369

The kit's typical Liberty gives ``sg13g2_ebufn_8`` an A to Z delay of 381 ps rise and 331 ps fall at 0.33 pF, and 531 ps and 439 ps at 0.536 pF, both at 0.174 ns input slew. The output slew of ``gimux_tbuf_8`` at 0.54 pF is 262 ps rising and 226 ps falling, against the kit's 547 ps and 378 ps, so its output stage is roughly twice as strong. With EN low, Z held its charge within 15 mV while A toggled.

Routing tracks and pin access
-----------------------------

Two grids of routing tracks are in use. The cells are drawn on the template's grid, and the block flow (``flow/block/tracks.tcl``) makes its tracks there. The kit's technology LEF gives each routing layer a PITCH and an OFFSET of 0, and ``make_tracks`` without options makes those tracks, so a router that takes the LEF's tracks sees the other grid, half a site away in x.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - grid
     - Metal2, vertical
     - Metal1 and Metal3, horizontal
     - Metal4 and Metal5
   * - template
     - x = 0.24 + 0.48 k
     - y = 0.21 + 0.42 k
     - as Metal2 and Metal3
   * - technology LEF
     - x = 0.48 k
     - y = 0.42 k
     - as Metal2 and Metal3

Every signal pin of every row cell has an access point on both grids, and you can rely on it wherever the cell is placed. A cell is a whole number of sites, and instances sit on whole sites, so a cell's Metal2 tracks are the same in every placement. Both grids are symmetric in every cell (x goes to width - x for a cell mirrored about a vertical axis), and the row height is twelve Metal1 pitches, so a flipped row sees the same horizontal tracks too.

Note that the kit's OpenROAD platform does not use the LEF's tracks. Its ``make_tracks.tcl`` (in ``$FLOW_HOME/platforms/ihp-sg13g2``) makes Metal1 and Metal3 tracks every 0.48 in y and Metal2 and Metal4 tracks every 0.42 in x, from offset 0, which swaps the LEF's pitches. A Metal2 pitch of 0.42 does not divide the 0.48 site, so the tracks move against a cell from one site to the next, and the cells are not checked on that grid.

Access points
~~~~~~~~~~~~~

An access point of a Metal1 pin is a Via1 centred on a Metal2 track, at any height. Its Metal1 landing must lie inside the pin: the 0.19 cut (V1.a) with an end cap of V1.c1 = 0.05 on two opposite sides and V1.c = 0.01 on the other two, which is 0.29 by 0.21, lying or standing. The Metal2 over it, 0.20 wide and 0.29 long along the track (M2.c and M2.c1), must keep M2.b = 0.21 from every other Metal2 shape of the cell and stay inside the cell. An access point of a Metal2 pin is a Via2 centred on a Metal2 track and a Metal3 track, whose Metal2 landing (0.20 by 0.29, V2.c and V2.c1) lies inside the pin and whose Metal3 keeps M3.b from other Metal3. A0 and A1 of ``gimux_mux2_1`` are Metal2 pins with Metal1 landings under them, and either layer counts.

The pins reach the tracks as follows, as ``make access`` printed them at commit 1a3973b. Coordinates are in the cell's own frame.

.. list-table::
   :header-rows: 1
   :widths: 14 7 15 15 49

   * - cell
     - pin
     - template, x
     - LEF, x
     - shape that reaches the LEF's track
   * - ``gimux_mux2_1``
     - A0
     - 2.16, Via2 at y 1.47, 1.89 and 2.31, Via1 on both landings
     - 1.92, Via2 at y 2.10
     - a Metal2 tab from 1.82 to 2.26, y 1.955 to 2.245
   * - ``gimux_mux2_1``
     - A1
     - 2.64, Via2 at y 1.47, 1.89 and 2.31, Via1 on both landings
     - 2.88, Via2 at y 2.10
     - a Metal2 tab from 2.54 to 2.98, y 1.955 to 2.245
   * - ``gimux_mux2_1``
     - S
     - 1.20
     - 1.44
     - the S lane widened from 1.055 to 1.585, y 1.81 to 2.07
   * - ``gimux_mux2_1``
     - X
     - 4.08
     - 4.32
     - a Metal1 strip from 3.935 to 4.465, y 1.96 to 2.22
   * - ``gimux_tbuf_8``
     - A
     - 2.16, 2.64
     - 2.40
     - the pad strap in the PMOS row; at 1.92 the PG hop on Metal2 is too near
   * - ``gimux_tbuf_8``
     - EN
     - 1.20
     - 0.96
     - the pad straps
   * - ``gimux_tbuf_8``
     - Z
     - 5.04 to 7.44, six tracks
     - 4.80 to 7.20, six tracks
     - the Z block
   * - ``gimux_inv_2``
     - A
     - 0.72
     - 0.48
     - the NMOS pad widened from 0.335 to 0.865
   * - ``gimux_inv_2``
     - Y
     - 1.20
     - 1.44
     - a Metal1 strip from 1.055 to 1.585 on Metal1 track 5, y 2.18 to 2.44
   * - ``gimux_tie``
     - HI
     - 0.72
     - 0.48
     - a Metal1 strip from 0.335 to 0.865, y 3.395 to 3.655
   * - ``gimux_tie``
     - LO
     - 1.68
     - 1.92
     - a Metal1 strip from 1.535 to 2.065, y 0.715 to 0.975

Each strip is 0.53 wide and 0.26 high, so it holds a lying landing on a track of each grid, 0.24 apart. In ``gimux_mux2_1`` the strips of S and X lie on the sides away from A0 and NET6, where the Metal2 over them clears the Metal2 of those nets.

Pins of the blocks
~~~~~~~~~~~~~~~~~~

The MCML blocks ``gimux_cml_mux2`` and ``gimux_cml_bias`` are LEF blocks (CLASS BLOCK), several rows tall and without a site, and a router reaches their pins at the bottom and top edges. Each signal and analog pin is a Metal2 wire 0.20 wide that meets one of those edges centred on a template Metal2 track. Near the edge, a tab of the pin's net on a Metal3 track of the technology LEF holds a Via2 on the LEF's Metal2 track beside the pin. The true and complement pins of a pair meet the same edge on adjacent template tracks, 0.48 apart.

The pins meet the edges as follows, and reach the Metal2 tracks listed, as ``make access`` printed them at commit ceb710d. Coordinates are in the block's own frame.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 14 26 26

   * - block
     - pin
     - edge
     - x at the edge
     - LEF, Metal2 x of the points
     - template, Metal2 x of the points
   * - ``gimux_cml_mux2``
     - A0, A0_N
     - top
     - 3.12, 3.60
     - 2.88, 3.84
     - 2.64 and 3.12, 3.60 and 4.08
   * - ``gimux_cml_mux2``
     - A1, A1_N
     - top
     - 10.80, 11.28
     - 10.56, 11.52
     - 10.32 and 10.80, 11.28 and 11.76
   * - ``gimux_cml_mux2``
     - Y, Y_N
     - top
     - 7.44, 6.96
     - 7.68 and 8.16, 6.24 and 6.72
     - 7.44 to 8.40, 6.00 to 6.96
   * - ``gimux_cml_mux2``
     - S, S_N
     - bottom
     - 7.44, 6.96
     - 7.68, 6.72
     - 7.44 and 7.92, 6.48 and 6.96
   * - ``gimux_cml_mux2``
     - VBN
     - bottom
     - 9.36
     - 9.60
     - 9.36
   * - ``gimux_cml_bias``
     - IB
     - bottom
     - 4.56
     - 4.32 to 6.72
     - 4.56 to 6.48
   * - ``gimux_cml_bias``
     - VBN
     - top
     - 5.04
     - 3.84 to 6.72
     - 3.60 to 6.48

On the LEF's grid each pin of the mux has one Via2 point, on its tab (y 24.36 at the top edge, 0.84 for S and S_N, 0.42 for VBN). Every pin but VBN also has a Via1 point inside the block, on a gate pad for the inputs and on the output strap for Y and Y_N. The pins of the bias cell also reach the Metal1 of the devices that they join, so they reach more tracks.

Checking pin access
~~~~~~~~~~~~~~~~~~~

To check every signal pin of the committed LEF, and every analog pin of the blocks, on both grids, run:

.. code-block:: text

   make access

This runs ``python -m gimux.views.access --openroad``. The check reads each cell's LEF with KLayout, the LEF's grid from the technology LEF under ``$PDK_ROOT`` and the template's from ``src/gimux/template.py``, and prints each pin's points on each grid with the best of them (one on a horizontal track first, then the one with the longest range of via centres). It fails, with the pin and the grid, for a pin without a point, for a grid that a mirrored cell sees differently, and for a LEF that is missing or can't be read. You can name one grid with ``--grid lef`` or ``--grid template``, one cell or block with ``--cell``, and another LEF folder with ``--lef``. Without ``--openroad`` it runs in well under a second.

The blocks are checked in the same way, with their pins and pairs taken from their generators (``BLOCKS`` in ``src/gimux/cells``) and their shapes from the LEF. A block also fails for a pin whose Metal2 meets the bottom and top edges other than exactly once, or is not centred on a template Metal2 track there to the nm, and for a pair whose halves meet different edges or are not 0.48 apart. Each block gets a line with the pins checked and the access points on each grid, and its last two lines sum up the row cells and the blocks. A LEF that ends before the END line of its MACRO fails too, because KLayout reads a file cut off between two statements without an error.

With ``--openroad``, OpenROAD's detailed router gives a second opinion on each grid, in ``build/access/GRID``. ``src/gimux/views/pin_access.tcl`` runs in ``openroad -exit -no_init``. It reads the technology LEF, ``lef/gimux_site.lef`` and the cell LEF, places each row cell in R0 and MY in a row of GimuxSite and in MX and R180 in the flipped row above, places each block in all four orientations side by side as a macro one row clear above the rows, makes the tracks (``make_tracks`` without options for the LEF's grid, the template's offsets on Metal1 to Metal5 for the other), runs ``pin_access`` and writes ``pin_access.odb``. ``src/gimux/views/pin_access_dump.py`` then runs in ``openroad -python`` and writes ``access_points.txt``, which gives each instance terminal's preferred access points in the cell's frame with their types (OnGrid, HalfGrid, Center, EncOpt or NearbyGrid). The Tcl binding of this OpenROAD returns an access point's type as an opaque pointer, so the types are read in the Python binding, from the byte that the pointer holds.

The core takes in the blocks as well, because ``initialize_floorplan`` refuses an instance taller than the core. The row cells keep their places of a run without the blocks, and a test compares the row cells' report of the two runs. The router keeps no preferred access points on the terminals of a block, only every point of the instance's pin access, so the report gives all of them. Neither binding wraps the vector that ``dbMPin.getPinAccess`` returns, so the dump reads its pointers in the same way and refuses any that is not an access point of the design.

OpenROAD's point counts as on the tracks as follows:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - layer of the point
     - counts when
   * - Metal1
     - its high type, the Metal2 coordinate x, is OnGrid, and it has a via up
   * - Metal2
     - its low type, its own Metal2 track in x, and its high type, the Metal3 track in y, are both OnGrid, and it has a via up

On a block pin the router calls every point on the pin's centre line OnGrid, whatever the tracks (the Metal2 of A0 of the mux at x 2.64 on the LEF's grid, for one). A block's point therefore counts by its place: it has a via up, x on a Metal2 track and, for a Metal2 point, y on a Metal3 track.

The comparison fails for an instance terminal without such a point. It stops with an error when an OnGrid coordinate is off the grid's tracks or a point lies off its pin (other than NearbyGrid), because either means that the report was misread, and when the run made other tracks than the grid asked for. OpenROAD accepts a via whose Metal1 overhangs the pin where nothing else is near, so it can choose a point that the project's check does not list; such points are printed as notes and are not faults. On the blocks it also takes Via2 points whose end caps leave the Metal2 pin (S and S_N of the mux at y 5.67, and VBN of the mux and IB of the bias cell at 0.63, on the template's grid).

At commit 1a3973b, ``make access`` passed on both grids, with 44 preferred points of 16 instances on each grid, all on the tracks. At the same commit, ``python -m gimux.views.access --openroad --lef DIR``, with DIR holding the LEF of commit 94a5ced from before the strips and tabs, failed: the project's check found no point on the LEF's tracks for eight of the eleven pins (A0, A1, S and X of ``gimux_mux2_1``, both pins of ``gimux_inv_2`` and of ``gimux_tie``) and none on the template's for ``gimux_mux2_1`` S, ``gimux_inv_2`` A and both pins of ``gimux_tie``. OpenROAD agreed on the LEF's tracks, and on the template's it accepted all four with vias whose Metal1 overhangs the pin by up to 0.09.

At commit ceb710d, ``make access`` passed on both grids with the blocks, and its lines for the row cells were the same as at commit 9fc67e2, apart from the time, which moved to the last line. OpenROAD gave the following points for the four instances of each block.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - block
     - LEF, points
     - LEF, on the tracks
     - template, points
     - template, on the tracks
   * - ``gimux_cml_mux2``
     - 1044
     - 44
     - 964
     - 764
   * - ``gimux_cml_bias``
     - 184
     - 104
     - 120
     - 120

With VBN of the mux moved 0.21 down in a copy of its LEF (``tests/test_pin_access.py``), its tab leaves the LEF's Metal3 tracks, and both the project's check and OpenROAD find no point on the LEF's grid, while the template's still holds it.
