# gimux

gimux is a standard-cell library for the IHP SG13G2 process, together with ring-oscillator test structures that measure it. The CMOS cells are row cells on a 5.04 um template, and every cell carries a closed tap ring. Current-mode logic (MCML) cells sit beside the CMOS ones. The rings are wired by a matched router, which keeps the wiring of every stage alike so that the stage delays can be compared.

The layouts are drawn in Python with gdstk. The schematics in `cdl/` are written by hand, apart from the layout, and LVS compares the two.

## Building and checking

To build the cells, run:

    make

This creates a virtual environment in `build/venv`, installs the package into it and writes `build/gds/CELL.gds`, `build/lef/CELL.lef` and `build/lef/gimux_site.lef`. The LEF files are committed in `lef/`, and sign-off fails when they differ from the built ones; after a change to a cell, `make lef` copies the built files there.

Every input pin of the LEF carries the gate area on its net (`ANTENNAGATEAREA`, the sum of W times L of its gates) and every output pin the drain diffusion on its net (`ANTENNADIFFAREA`), in the kit's form. Both are summed from the devices that each generator records as it draws its transistor rows, so the diffusion of the tap rings is not counted. To check the antennas of the routed block after `make block`, run:

    build/venv/bin/python -m gimux.antenna

This runs `check_antennas` in an OpenROAD process of its own (`flow/antenna/check.tcl`) and fails when it finds no gate, when its count of gate pins differs from the inputs that carry a gate area, or when it reports a violation.

## Timing views

The Liberty files of the row cells, `lib/gimux_tt.lib`, `lib/gimux_ss.lib` and `lib/gimux_ff.lib`, and the Verilog models `verilog/CELL.v` are written by the characteriser and committed. To remake them after a change to a cell, run:

    make lib

This extracts every cell with `signoff extract` into `build/extracted/`, characterises the extracted netlists at the corners of `signoff/gimux.limits.toml` into `build/lib/`, writes the Verilog models into `build/verilog/` and copies both over the committed files. The characteriser runs one ngspice process for each arc and corner, on as many workers as there are cores, each in its own folder under `build/charlib/`. It prints its progress and, at the end, its count of ngspice processes and transients at each corner. Sign-off fails when the committed views differ from the rebuilt ones.

The tables use the kit's 7 by 7 grid of input slews and loads (its `TIMING_DELAY_7x7ds1` template) and its thresholds: delays at 50% of the supply, slews from 20% to 80%. Each input is driven by a straight ramp. An arc is first simulated in each of its side states at the two extreme points of the grid, and the side state that is slowest there is swept over the grid. Where the two extremes disagree, both side states are swept and each point takes the slower. Each `specify` delay of a Verilog model is the typical table's value at the kit's third input slew and third load, as the file's header states.

The MCML cells have a Liberty of their own at each of their four corners, `lib/gimux_cml_tt.lib`, `lib/gimux_cml_ss.lib`, `lib/gimux_cml_ff.lib` and `lib/gimux_cml_ss_highres.lib`, with their data pins' capacitance with the pair selected and unselected in `lib/gimux_cml_pin_caps.csv`, and Verilog models `verilog/gimux_cml_mux2.v` and `verilog/gimux_cml_bias.v`. To remake them after a change to an MCML cell, run:

    make mcml-lib-commit

This extracts the MCML cells with `signoff extract signoff/gimux_cml.toml`, characterises them at the corners of `signoff/gimux_cml.limits.toml` with the drive levels and the bias fixture that `signoff/gimux_cml.toml` declares (`python -m gimux.charlib.mcml`), writes the models, and copies all of them over the committed files; `make mcml-lib` does the same without the copy. Delays and slews are taken at each pin's own mid-swing and shares of its own swing, because MCML outputs never reach half the supply. `doc/characterisation.rst` describes the method and its figures.

A cell of drive strength N (its generator's `drive`) has every load of the grid but the first multiplied by N, as the kit's X2 to X16 cells have. The three-state method, and the figures that `signoff` does not simulate again, are described in `doc/characterisation.rst`.

## Delays and datasheets

To print the delay of every timing arc of every cell, run:

    make delays

This reads the committed Liberty files and writes the table into `doc/delays.rst`, which is committed. Each arc of a row cell is given at tt, ss and ff, and each arc of an MCML cell at tt, ss, ff and ss_highres, for both output edges, at the kit's third input slew and at three loads: the first load index, a fan-out of three (three times the capacitance of the arc's input pin at that corner, interpolated linearly along the load axis) and the fifth load index. Cells without timing arcs, such as the tap, are named below the table. The command fails on a missing Liberty file or table, a missing pin capacitance or a fan-out load outside the table. It also fails when the fan-out load of a cell in `BENT_FANOUT` (`gimux_inv_2`) leaves the first grid cell of its table, because the pages' note that its fan-out-of-three figures read short is about that grid cell. The bias pins that `signoff/gimux_cml.toml` names (VBN, IB) are no signal and need no capacitance.

To write the datasheets, run:

    make doc

This builds the cells, runs `make delays` and writes a datasheet `doc/cells/CELL.rst` for every cell, with an index in `doc/cells/index.rst`. The datasheet of an MCML block gives its pins' capacitance with the pair selected and unselected, its size in rows and sites, and its delays, energy and static power from the MCML Liberty. A datasheet gives the cell's function, its pins with their capacitance, its area and width beside the kit's nearest cell, its delays, internal energy and leakage from the committed Liberty beside the kit cell's own figures at the same points, and the hash of every Liberty file it read. KLayout draws each built GDS with the kit's layer colours into `build/doc/CELL.png`, which the datasheet shows and which is not committed. `make check` writes the same pages under `build/doc` (`make doc-build`), and a test fails when a committed page differs from them.

## MCML study

The MCML mux `gimux_cml_mux2` and its bias cell `gimux_cml_bias` are sized before any layout, after the method of the thesis "Design and Optimization of MOS Current-Mode Logic Circuits Using Mathematical Programming" (chapter 5). To redo the study, run:

    make mcml

This fits the alpha-power current forms and the capacitance forms of `sg13_lv_nmos` to ngspice sweeps at the four corners of `signoff/gimux_cml.limits.toml` (`src/gimux/mcml/fit.py`), sizes the mux against the RC delay objective of the whole output node under the gain, swing, tail-margin and mirror bounds, searching every data finger width and count, select and tail count and tail length with its shortest load, then simulates the twelve best candidates at the four corners with the `cml_mux2` and `cml_bias` benches and keeps the fastest that meets every bound (`src/gimux/mcml/sizing.py`), writes both schematics from the sizing result (`src/gimux/mcml/schematic.py`) and checks a five-stage VCO built from them (`benches/cml_vco.py`). The fit table `src/gimux/mcml/fit.toml`, the sizing result `src/gimux/mcml/sizing.toml` and the schematics `cdl/gimux_cml_*.cdl` are committed. `make check` writes the same files under `build/mcml` (`make mcml-sizing`), a test compares them with the committed ones, and it runs the VCO check on the committed schematics (`make vco`). `make mcml-sizing` prints its wall and CPU time and its count of ngspice processes. To simulate one sizing outside the short list and judge it in the same way, run, for example:

    build/venv/bin/python -m gimux.mcml.sizing --simulate 1 3 6 24 1 11.21

which takes the data finger count, the data finger width in um, the select and tail finger counts, the tail length in um and the load length in um. `doc/mcml_study.rst` gives the results, and its two sizing tables are printed by `build/venv/bin/python -m gimux.mcml.sizing --tables`.

## MCML cells

`gimux_cml_mux2` and `gimux_cml_bias` are drawn as blocks (LEF `CLASS BLOCK`) by `src/gimux/cells/cml_mux2.py` and `src/gimux/cells/cml_bias.py`, which read every size from `src/gimux/mcml/sizing.toml`. `make` builds their GDS and LEF with the row cells, and their LEF is committed in `lef/`. Their timing views come from `make mcml-lib` (see Timing views). The MCML Liberty is a library of its own, apart from the CMOS one that OpenROAD reads for the block.

`signoff/gimux_cml.toml` signs off both blocks at the four corners: DRC, LVS, extraction, LEF, the logic of the extracted mux against its model, the Liberty and its arcs, and the rows of the specification, which the benches `benches/cml_mux2.py` and `benches/cml_bias.py` print on the extracted netlists. Its fault `tests/faults/cml_mux2_cross_input.patch` crosses A0 and A0_N in the generator and the schematic template alike, so LVS passes and the logic check must fail. `doc/mcml_study.rst` gives the figures of the schematics and of the extracted cells.

## Test structures

The ring oscillators are built from the library cells by `src/gimux/structures/`. Each ring is described once as a netlist (`ring.py`), and its schematic, its layout and a structural Verilog netlist are written from that description; the schematic is never read back from the layout. To build them, run:

    make structures

This writes `build/gds/RING.gds`, `build/structures/RING.cdl` and `build/structures/RING.v`, prints the drawn length, the Metal2 and Metal3 lengths and the via count of every stage wire (also kept in `build/structures/RING.wires`), and extracts the rings with `signoff extract signoff/structures.toml`. The stage wires are drawn by the matched channel router (`src/gimux/router.py`), which pads every stage wire to the same Metal2 length, Metal3 length and via count and refuses wires that differ or come closer than the metal spacing.

`signoff/structures.toml` signs off the rings: DRC, LVS, extraction and the rows of the specification, which the bench `benches/ring_mux2_1.py` prints from a transient of the extracted ring at tt, ss and ff. Its fault `tests/faults/router_long_stage.patch` makes the router lengthen one interior stage wire, which the wire and delay spread rows must each catch. `doc/structures.rst` describes the floorplan and gives the figures.

## Routed block

To place and route the block that shows the row cells in use, run:

    make block

The block in `flow/block/gimux_block.v` is structural Verilog, so no synthesis is involved. It holds a data ring and a select ring of `gimux_mux2_1`, two `gimux_tbuf_8` that drive a shared bus and an output buffer, and it uses every row cell. The first OpenROAD run (`openroad -exit flow/block/block.tcl`) runs one script per step: read (the kit's technology LEF, the committed LEF in `lef/`, `lib/gimux_tt.lib`, `lib/gimux_ss.lib` and the netlist), floorplan, tracks, taps, pins, power, place, fill, route, write, extract (OpenRCX with the kit platform's rules) and timing (OpenSTA at tt and ss against `flow/block/gimux_block.sdc`). KLayout then streams `build/block/gimux_block.gds` from the DEF with the built cell layouts merged in (`flow/block/stream.py`), and `python -m gimux.antenna` runs `check_antennas` on the routed database. A second run with `BLOCK_TRACKS=lef` places and routes the same block on the technology LEF's own tracks into `build/block_lef`, and fails on any routing violation as the first does. The logs are `build/block/openroad.log` and `build/block_lef/openroad.log`, and `build/block/summary.txt` gives the core area, the cells, the utilisation and the timed paths. Nothing of the routed result is committed. `doc/block.rst` describes the floorplan, the power grid, the constraints and the timing figures.

## Pin access

To check that every signal pin of the committed LEF, and every analog pin of the MCML blocks, has an access point on the technology LEF's routing tracks and on the template's, in the project's own check and in OpenROAD's `pin_access`, and that every block pin meets the block's edge on a template Metal2 track beside its complement, run:

    make access

The grids, the rules of an access point and the tracks that each pin reaches are given in `doc/template.rst`.

## Checking

To build, characterise, build the test structures, place and route the block, check pin access, redo the MCML sizing into `build/mcml`, run the tests and sign off, run:

    make check

`signoff` is a tool that the project needs; it is installed on the machine and not part of the repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `make check` runs it on every configuration under `signoff/` (each `*.toml` but the locked `*.limits.toml`), saves each output in `build/signoff-NAME.txt` and prints the open items in `signoff/pending` after them. `make check` fails when a verdict is `SIGNOFF FAIL` or `SIGNOFF ERROR`.

| Verdict | Meaning |
|---|---|
| `SIGNOFF PASS` | Every check passed. Only this verdict is signed off. |
| `SIGNOFF OPEN` | Everything that failed is listed in `signoff/pending`. |
| `SIGNOFF FAIL` | A check failed that is not listed as pending. |
| `SIGNOFF ERROR` | The configuration can't be read. |

## Tools

You need the following on your `PATH`, with `PDK_ROOT` pointing at the IHP SG13G2 PDK:

| Tool | Used for |
|---|---|
| Python 3.11 or later | building the layouts and characterising |
| `signoff` | DRC, LVS, extraction, LEF, Liberty and arc checks |
| Magic, netgen | extraction and LVS, run by `signoff` |
| KLayout | DRC with the PDK deck, run by `signoff`, the layout pictures of the datasheets and the block's GDS |
| ngspice | characterisation, and simulation run by `signoff` |
| OpenROAD | placing and routing the block, its extraction (OpenRCX) and timing (OpenSTA inside OpenROAD), the antenna check, and reading Liberty and routed blocks in `signoff` |
| OpenSTA (`sta`) | the tests that hold the ring's Liberty sum and the block's timing against OpenSTA's delay calculation |
| Icarus Verilog | the tests that run the Verilog models, alone with an unknown select and in a ring |
| tclsh | the test of the block's routing gate |

The Python packages come from PyPI into `build/venv`: gdstk draws the layouts, NumPy and SciPy do the numerics (SciPy's least squares fits the MCML device forms, and its root finders solve the sizing model's node voltages), and liberty-parser reads Liberty (the kit's index grid for the characteriser, and the written files in the Verilog writer and the tests), so the project has no Liberty parser of its own.

The files under `signoff/*.limits.toml` hold the specification and are locked. You can check them with `signoff lock`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `src/gimux` | the Python package that draws the cells, characterises them (`charlib`), writes the views, and builds and routes the test structures (`structures`, `router.py`) |
| `cdl` | schematics, one per cell: hand-written for the CMOS cells, written from the sizing result for the MCML cells |
| `benches` | the MCML and ring benches that `signoff` runs, and the VCO check |
| `lef` | committed LEF views of the cells and the site |
| `lib` | Liberty views of the row cells at tt, ss and ff and of the MCML cells at tt, ss, ff and ss_highres, with the MCML pin capacitance table, written by the characteriser |
| `verilog` | Verilog models with `specify` blocks, written from the typical Liberty |
| `flow/block` | the routed block's Verilog, its OpenROAD scripts and the KLayout streaming script |
| `signoff` | sign-off configuration, limits and the list of open items |
| `tests` | unit tests and the fault patches that sign-off plants |
| `doc` | the template (`doc/template.rst`), the design review (`doc/design_review.rst`), the delay table (`doc/delays.rst`), the datasheets (`doc/cells/`), the routed block (`doc/block.rst`), the test structures (`doc/structures.rst`) and the MCML study (`doc/mcml_study.rst`) |
