# gimux build and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv build structures extract characterise lib mcml-lib mcml-lib-commit lef access delays doc doc-build block mcml-sizing vco mcml-build mcml test check clean

all: build

$(VENV)/.installed: pyproject.toml
	@start=$$(date +%s); \
	echo "== venv"; \
	$(PYTHON) -m venv $(VENV) && \
	$(VPY) -m pip install --no-cache-dir -q -e '.[test]' && \
	touch $@ && \
	echo "venv: $$(( $$(date +%s) - start )) s"

venv: $(VENV)/.installed

build: venv
	@start=$$(date +%s); \
	echo "== build"; \
	$(VPY) -m gimux.build build && \
	echo "build: $$(( $$(date +%s) - start )) s, $$(ls build/gds/*.gds | wc -l) cells built"

# Test structures: each ring's layout and schematic from its netlist, and the netlist that sign-off extracts,
# which the structure tests read.
structures: build
	@start=$$(date +%s); \
	echo "== structures"; \
	$(VPY) -m gimux.structures && \
	signoff extract signoff/structures.toml && \
	echo "structures: $$(( $$(date +%s) - start )) s, $$(ls build/structures/*.cdl | wc -l) structures"

# The characteriser simulates exactly the netlist that sign-off extracts.
extract: build
	@start=$$(date +%s); \
	echo "== extract"; \
	signoff extract signoff/gimux.toml && \
	echo "extract: $$(( $$(date +%s) - start )) s, $$(ls build/extracted/*.spice | wc -l) netlists"

characterise: extract
	@start=$$(date +%s); \
	echo "== characterise"; \
	$(VPY) -m gimux.charlib && \
	$(VPY) -m gimux.views.verilog build/lib/gimux_tt.lib build/verilog && \
	echo "characterise: $$(( $$(date +%s) - start )) s"

# The MCML Liberty and models come from the netlists that sign-off extracts from the MCML layouts.
mcml-lib: build
	@start=$$(date +%s); \
	echo "== mcml-lib"; \
	signoff extract signoff/gimux_cml.toml && \
	$(VPY) -m gimux.charlib.mcml && \
	$(VPY) -m gimux.views.verilog --blocks build/lib/gimux_cml_tt.lib build/verilog && \
	echo "mcml-lib: $$(( $$(date +%s) - start )) s"

# Copy the built views over the committed ones after a change to a cell.
lef: build
	@echo "== lef"; \
	cp build/lef/*.lef lef/ && \
	echo "lef: copied $$(ls build/lef/*.lef | wc -l) LEF files from build/lef over lef/"

# Check every signal pin of the committed LEF, and every analog pin of a block, for an access point on the kit's tracks and
# the template's, in the project's check and in OpenROAD's, and each block pin and pair for its place at the edge.
access: venv
	@start=$$(date +%s); \
	echo "== access"; \
	$(VPY) -m gimux.views.access --openroad && \
	echo "access: $$(( $$(date +%s) - start )) s"

lib: characterise
	@echo "== lib"; \
	mkdir -p lib verilog && \
	cp build/lib/*.lib lib/ && \
	cp build/verilog/*.v verilog/ && \
	echo "lib: copied $$(ls build/lib/*.lib | wc -l) Liberty files over lib/ and $$(ls build/verilog/*.v | wc -l) Verilog models over verilog/"

mcml-lib-commit: mcml-lib
	@echo "== mcml-lib-commit"; \
	cp build/lib/gimux_cml_*.lib build/lib/gimux_cml_pin_caps.csv lib/ && \
	cp build/verilog/gimux_cml_*.v verilog/ && \
	echo "mcml-lib-commit: copied $$(ls build/lib/gimux_cml_*.lib | wc -l) MCML Liberty files and their pin capacitance table over lib/ and $$(ls build/verilog/gimux_cml_*.v | wc -l) MCML Verilog models over verilog/"

# Tables and datasheets read the committed Liberty, not build/lib, and the kit's Liberty at the same corners.
delays: venv
	@start=$$(date +%s); \
	echo "== delays"; \
	$(VPY) -m gimux.views.delays && \
	echo "delays: $$(( $$(date +%s) - start )) s"

doc: build delays
	@start=$$(date +%s); \
	echo "== doc"; \
	$(VPY) -m gimux.views.datasheet && \
	echo "doc: $$(( $$(date +%s) - start )) s, $$(ls doc/cells/gimux_*.rst | wc -l) datasheets"

# The same pages and pictures under build/doc, which a test compares with the committed ones.
doc-build: build
	@start=$$(date +%s); \
	echo "== doc-build"; \
	$(VPY) -m gimux.views.delays --out build/doc/delays.rst && \
	$(VPY) -m gimux.views.datasheet --out build/doc/cells --pictures build/doc && \
	echo "doc-build: $$(( $$(date +%s) - start )) s, $$(ls build/doc/*.png | wc -l) pictures"

# Place, route, extract and time the block on the template's tracks and stream its GDS with the drawn
# cells, then route it again on the technology LEF's tracks. Either run fails on any routing violation.
block: build
	@start=$$(date +%s); \
	echo "== block"; \
	mkdir -p build/block build/block_lef && \
	{ openroad -exit -no_init flow/block/block.tcl > build/block/openroad.log 2>&1 \
	  || { tail -n 30 build/block/openroad.log; exit 1; }; } && \
	grep -E '^block ' build/block/openroad.log && \
	klayout -zz -r flow/block/stream.py -rd root=. && \
	$(VPY) -m gimux.antenna && \
	cat build/block/summary.txt && \
	grep -E '^Total (wire length|number of vias) =' build/block/openroad.log | tail -n 2 && \
	echo "== block on the technology LEF's tracks" && \
	{ BLOCK_TRACKS=lef openroad -exit -no_init flow/block/block.tcl > build/block_lef/openroad.log 2>&1 \
	  || { tail -n 30 build/block_lef/openroad.log; exit 1; }; } && \
	grep -E '^block ' build/block_lef/openroad.log && \
	grep -E '^routing violations' build/block_lef/summary.txt && \
	grep -E '^Total (wire length|number of vias) =' build/block_lef/openroad.log | tail -n 2 && \
	echo "block: $$(( $$(date +%s) - start )) s, 3 OpenROAD runs (the antenna check is the third)"

# MCML study: fit, sizing and schematics under build/mcml, which a test compares with the committed ones.
mcml-sizing: venv
	@start=$$(date +%s); \
	echo "== mcml sizing"; \
	mkdir -p build/mcml && \
	$(VPY) -m gimux.mcml.fit --out build/mcml/fit.toml && \
	$(VPY) -m gimux.mcml.sizing --fit build/mcml/fit.toml --out build/mcml/sizing.toml && \
	$(VPY) -m gimux.mcml.schematic --sizing build/mcml/sizing.toml --out build/mcml/cdl && \
	echo "mcml sizing: $$(( $$(date +%s) - start )) s"

# Check the VCO on the committed schematics before any layout.
vco: venv
	@start=$$(date +%s); \
	echo "== vco"; \
	$(VPY) benches/cml_vco.py --out build/mcml/vco.txt && \
	echo "vco: $$(( $$(date +%s) - start )) s, $$(ls -d build/mcml/vco/*/ | wc -l) runs"

mcml-build: mcml-sizing vco

# Copy the fit, the sizing and the schematics over the committed ones, then check the VCO on them.
mcml: mcml-sizing
	cp build/mcml/fit.toml build/mcml/sizing.toml src/gimux/mcml/
	cp build/mcml/cdl/*.cdl cdl/
	$(MAKE) vco

test: venv
	@start=$$(date +%s); \
	echo "== tests"; \
	$(VPY) -m pytest -q tests | tee build/pytest.txt && \
	echo "tests: $$(( $$(date +%s) - start )) s, $$(tail -n 1 build/pytest.txt | grep -o '[0-9]* passed' || echo 'none passed')"

# Sign off every configuration, keep each output and fail on FAIL or ERROR.
check: characterise mcml-lib structures doc-build block access mcml-build test
	@test -n "$(CONFIGS)" || { echo "no configuration under signoff/"; exit 1; }; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  start=$$(date +%s); \
	  echo "== signoff $$config"; \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.txt; \
	  echo "signoff $$name: $$(( $$(date +%s) - start )) s, $$(find build/signoff/$$name -name '*.cmd' | wc -l) tool runs (their command lines are in build/signoff/$$name)"; \
	  verdict=$$(tail -n 1 build/signoff-$$name.txt); \
	  echo "verdict $$name: $$verdict"; \
	  case "$$verdict" in \
	  "SIGNOFF FAIL"*|"SIGNOFF ERROR"*|"") status=1 ;; \
	  esac; \
	done; \
	echo "== pending"; \
	cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
