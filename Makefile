# gimux build and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python

.PHONY: all venv build lef check clean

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

# Copy the built LEF files over the committed ones after a change to a cell.
lef: build
	cp build/lef/*.lef lef/

# Keep the sign-off output so that the verdict can be read after the run.
check: build
	@start=$$(date +%s); \
	echo "== tests"; \
	$(VPY) -m pytest -q tests | tee build/pytest.txt && \
	echo "tests: $$(( $$(date +%s) - start )) s, $$(tail -n 1 build/pytest.txt | grep -o '[0-9]* passed' || echo 'none passed')"
	@start=$$(date +%s); \
	echo "== signoff"; \
	signoff run signoff/gimux.toml 2>&1 | tee build/signoff.txt; \
	echo "signoff: $$(( $$(date +%s) - start )) s, $$(find build/signoff/gimux -name '*.cmd' | wc -l) tool runs (their command lines are in build/signoff/gimux)"; \
	echo "== pending"; \
	cat signoff/pending; \
	verdict=$$(tail -n 1 build/signoff.txt); \
	echo "verdict: $$verdict"; \
	case "$$verdict" in \
	"SIGNOFF FAIL"*|"SIGNOFF ERROR"*|"") exit 1 ;; \
	esac

clean:
	rm -rf build
