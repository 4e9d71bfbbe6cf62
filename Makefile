# multicorner-sizer: build, sign off and report every cell.
#   make          set up, build every cell, verify each, write the report and the views
#                 (all cores by default: JOBS=N or -jN to change)
#   make test     the test suite (builds what it needs first)
#   make unmet    the list of what is not yet built or met
#   make verify CELL=mcs_dfftspc_1
#   make views    lib/: the library views and a datasheet per cell
#   make low-clock  reports/low_clock.md: every dynamic cell's lowest working clock at 125 C
SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
export TMPDIR ?= /tmp
PY := .venv/bin/python
KIT := $(PDK_ROOT)/ihp-sg13g2
JOBS ?= $(shell nproc)
# all cores unless the command line says otherwise (ngspice, Magic and KLayout
# runs share the cores through mcs.slots, however many jobs ask)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(JOBS)
endif

CELLS := $(notdir $(wildcard cells/*))
LIBSRC := $(wildcard mcs/*.py)
GDS := $(foreach c,$(CELLS),build/$(c)/$(c).gds)
VERIFIED := $(foreach c,$(CELLS),build/$(c)/verify.json)

.PHONY: all setup kit cells verify verify-all report test bench clean views unmet low-clock
all: report views low-clock

kit:
	@test -f "$(KIT)/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json" || \
	  { echo "error: IHP kit not found at $(KIT) (set PDK_ROOT to the folder holding ihp-sg13g2)" >&2; exit 2; }
	@test -x "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE=$(PYTHON_EXE) not found (the kit's run_drc.py needs it)" >&2; exit 2; }

setup: .venv/.stamp
.venv/.stamp: requirements.txt | kit
	python3.11 -m venv .venv || python3 -m venv .venv
	$(PY) -m pip install -q -r requirements.txt
	touch $@

.SECONDEXPANSION:
# netlist, CDL, geometry and GDS of one cell from its sources
build/%.gds build/%.spice build/%.cdl build/%.json: .venv/.stamp cells/$$(*D)/netlist.py cells/$$(*D)/$$(*F).stick $(LIBSRC) spec.toml
	@$(PY) -m mcs.build $(*D)

# sign-off; the abutment array also needs the tap, fill and host cells
ARRAY_GDS := $(foreach c,mcs_tap mcs_fill_1 mcs_fill_2 mcs_fill_4 mcs_dfftspc_1,build/$(c)/$(c).gds)
build/%/verify.json: build/$$*/$$*.gds $$(wildcard cells/$$*/model.v) $(LIBSRC) spec.toml | $(ARRAY_GDS)
	@$(PY) -m mcs.verify $* --jobs $(JOBS) > build/$*/verify.out 2>&1; rc=$$?; \
	  n=0; for c in $(CELLS); do [ build/$$c/verify.json -nt build/$$c/$$c.gds ] && n=$$((n + 1)); done; \
	  echo "[$$n/$(words $(CELLS)) signed off] $* $$(tail -1 build/$*/verify.out)"; \
	  if [ $$rc != 0 ]; then cat build/$*/verify.out; exit $$rc; fi

cells: $(GDS)
verify-all: $(VERIFIED)
verify: build/$(CELL)/verify.json
	@$(PY) -c "import json,sys; from mcs.verify import summary; print(summary(json.load(open('$<'))))"

report: reports/cells.md
reports/cells.md: $(VERIFIED) mcs/report.py
	$(PY) -m mcs.report

# lib/: CDL, Verilog, LEF, three Liberty files (characterisation cached in lib/char by netlist hash), datasheets
views: $(VERIFIED)
	$(PY) -m mcs.views --jobs $(JOBS)

# reports/low_clock.md and .json: every dynamic cell's lowest clock (lib/char, written by views)
low-clock: views
	$(PY) -m mcs.holdtime --jobs $(JOBS) > /dev/null

test: .venv/.stamp cells
	$(PY) -m pytest -q -n $(JOBS) tests

unmet: .venv/.stamp
	@$(PY) -m mcs.unmet

bench: .venv/.stamp cells
	$(PY) -m mcs.bench

clean:
	rm -rf build tests/.out
