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

``gimux_mux2_1`` is ten sites (4.80 x 5.04, 24.192 um2); the kit's ``sg13g2_mux2_1`` is 18.14 um2. It has twelve devices: an inverter on S that makes SB, two NMOS stacks (SB with A0, S with A1) and two PMOS stacks (S with A0, SB with A1) onto an inner node, and an output inverter; NMOS are 0.74 wide, PMOS 1.12, all 0.13 long. The generator places them on thirteen columns of the placement grid (``src/gimux/grid.py``), centred in the cell, so the inner node's drain column lies midway between Metal2 tracks 4 and 5 and the A0 and A1 gates lie 0.015 from those tracks. A0 and A1 are pins on Metal2 on tracks 4 and 5, with a via on each of their gate pads. Because the halves can't share poly, S and SB each need their own pads, and the NMOS and PMOS orders of the gates can't both keep every channel of Metal1 planar. SB therefore reaches its NMOS gate on Metal1 track 2 below the pads and its PMOS gate on track 7 above them, and S joins its gates on track 4 between the pad rows. The PMOS drain of the inner node crosses the right VDD tie on Metal2 to a via on the output inverter's PMOS pad. S and X are pins on Metal1, and X is widened between the pad rows to take a Via1 on Metal2 track 8. The extra pads and the 0.455 keep-out at each edge account for most of the area above the kit's cell.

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
