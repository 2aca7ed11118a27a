# gimux

gimux is a standard-cell library for the IHP SG13G2 process, together with ring-oscillator test structures that measure it. The CMOS cells are row cells on a 5.04 um template, and every cell carries a closed tap ring. Current-mode logic (MCML) cells sit beside the CMOS ones. The rings are wired by a matched router, which keeps the wiring of every stage alike so that the stage delays can be compared.

The layouts are drawn in Python with gdstk. The schematics in `cdl/` are written by hand, apart from the layout, and LVS compares the two.

## Building and checking

To build the cells, run:

    make

This creates a virtual environment in `build/venv`, installs the package into it and writes `build/gds/CELL.gds`, `build/lef/CELL.lef` and `build/lef/gimux_site.lef`. The LEF files are committed in `lef/`, and sign-off fails when they differ from the built ones; after a change to a cell, `make lef` copies the built files there.

To build, run the tests and sign off, run:

    make check

`signoff` is a tool that the project needs; it is installed on the machine and not part of the repository. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. The sign-off output is saved in `build/signoff.txt`, and the open items in `signoff/pending` are printed after it. `make check` fails when the verdict is `SIGNOFF FAIL` or `SIGNOFF ERROR`.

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
| Python 3.10 or later | building the layouts |
| `signoff` | DRC, LVS, extraction, LEF and Liberty checks |
| Magic, netgen | extraction and LVS, run by `signoff` |
| KLayout | DRC with the PDK deck, run by `signoff` |
| ngspice | simulation, run by `signoff` |
| OpenROAD | reading Liberty and routed blocks, run by `signoff` |

The files under `signoff/*.limits.toml` hold the specification and are locked. You can check them with `signoff lock`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `src/gimux` | the Python package that draws the cells and writes the views |
| `cdl` | hand-written schematics, one per cell |
| `lef` | committed LEF views of the cells and the site |
| `lib` | Liberty views, written by the characteriser (not written yet) |
| `signoff` | sign-off configuration, limits and the list of open items |
| `tests` | unit tests and the fault patches that sign-off plants |
| `doc` | the template (`doc/template.rst`), the design review (`doc/design_review.rst`) and, later, datasheets |
