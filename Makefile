# gimux build and sign-off

PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python

.PHONY: all venv build check clean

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
	echo "build: $$(( $$(date +%s) - start )) s"

# Keep the sign-off output so that the verdict can be read after the run.
check: build
	@start=$$(date +%s); \
	echo "== tests"; \
	$(VPY) -m pytest -q tests && \
	echo "tests: $$(( $$(date +%s) - start )) s"
	@start=$$(date +%s); \
	echo "== signoff"; \
	signoff run signoff/gimux.toml 2>&1 | tee build/signoff.txt; \
	echo "signoff: $$(( $$(date +%s) - start )) s"; \
	echo "== pending"; \
	cat signoff/pending; \
	verdict=$$(tail -n 1 build/signoff.txt); \
	echo "verdict: $$verdict"; \
	case "$$verdict" in \
	"SIGNOFF FAIL"*|"SIGNOFF ERROR"*|"") exit 1 ;; \
	esac

clean:
	rm -rf build
