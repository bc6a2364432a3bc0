# cgm_bias: constant-gm bias generator, sky130A

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup function test unit signoff tables layout layout-png crossings clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "PDK_ROOT holds no sky130A"; exit 1; }

# main job: the function bench at typical, gm x R / N of each copy pair
function: setup layout
	signoff sim signoff/cgm_bias.toml function --corner tt | grep -E "^function|^row"

# the drawn core: build/gds/cgm_core.gds and build/gds/rref.gds
layout: setup
	$(PYTHON) layout/cgm_core.py

# the committed picture of the layout
layout-png: setup
	$(PYTHON) layout/cgm_core.py --png

# shortest benches at every crossing of the ranges, recorded in doc/crossings.md (not part of CI)
crossings: layout
	$(PYTHON) bench/crossings.py

unit: setup
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# every configuration, whole; the last line of each run is its verdict
signoff: setup layout
	@mkdir -p build; status=0; for config in $(RUNS); do \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: unit signoff

tables: setup
	$(PYTHON) tables/gmid.py

clean:
	rm -rf build
