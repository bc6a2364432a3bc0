# cgm_bias: constant-gm bias generator, sky130A

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: setup function test unit signoff tables layout layout-png crossings records plots datasheet clean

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

# runs behind the datasheet's curves, schematic and extracted, in build/records (not part of CI)
SIM := signoff sim signoff/cgm_bias.toml
records: layout
	@mkdir -p build/records; for netlist in extracted schematic; do \
	  flag=$$([ $$netlist = schematic ] && echo --schematic); \
	  $(SIM) gm --corner tt,ss_cold,ff_hot,ss_hot_low,tt_hot_low,ss_cold_low,fs_hot_low,sf_hot_high --at iref=1.6u,1.8u,2u,2.2u,2.4u \
	    --samples 0 $$flag --out build/records/gm_$$netlist > build/records/gm_$$netlist.log || exit 1; \
	  $(SIM) loop --corner tt,ff_hot,ss_cold --at iref=1.6u,2u,2.4u --samples 0 $$flag \
	    --out build/records/loop_$$netlist > build/records/loop_$$netlist.log || exit 1; \
	  $(SIM) startup --corner ff_hot --at iref=1.6u --at ramp=1u --at rail=0,1 --samples 0 $$flag \
	    --out build/records/startup_$$netlist > build/records/startup_$$netlist.log || exit 1; \
	  $(SIM) model --corner tt --at iref=2u $$flag --out build/records/model_$$netlist > build/records/model_$$netlist.log || exit 1; \
	done

# the datasheet's PNG curves in doc/plots, from build/records
plots: setup
	$(PYTHON) bench/plots.py

# doc/datasheet.md from its template and a whole run of cgm_bias (make signoff), named by RUN
datasheet: setup
	$(PYTHON) bench/datasheet.py build/signoff/cgm_bias "$(RUN)"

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
