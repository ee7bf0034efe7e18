# Inskew: targets named for views, in flow order.
#   make            the library views: netlists, gds, lef, extracted netlists, Liberty at three corners, Verilog
#                   (all into build/)
#   make test       every test (the study's check set its own step), the build, the tests of the built views,
#                   and the sign-off of the central cells
#   make views      copy the built LEF, Liberty and Verilog into the committed lef/, lib/ and verilog/ (a deliberate
#                   refresh; [[rebuilt]] compares them) and write doc/characterisation-central.md from that run
#   make block      place and route the central block (block/central/, ORFS on ihp-sg13g2) on the committed views
#                   into build/block/central/
#   make template   re-read the kit's LEF and GDS into cells/template.toml (committed, generated)
#   make benches    rewrite the committed signoff benches (benches/fo4_CELL.sp) from the netlists' ports
#   make study      the whole P/N study: doc/study/ and the rows of cells/sizing.toml and xschem/ it sizes
#                   (about 4,000 transients; not in CI, which runs its tests and check set)
SHELL := /bin/bash
PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
FLOW_HOME ?= /opt/orfs/flow

# cell names and kinds from the one record table, cells/cells.toml
INVS := $(shell PYTHONPATH=$(CURDIR) $(PYTHON) -m inskew.cells inv)
BUFS := $(shell PYTHONPATH=$(CURDIR) $(PYTHON) -m inskew.cells buf)
CELLS := $(INVS) $(BUFS)
ifeq ($(strip $(INVS)),)
$(error cells/cells.toml gave no inverter: see python -m inskew.cells)
endif
TABLES := cells/sizing.toml cells/template.toml inskew/sizing.py inskew/template.py
# the layout reads the kit's LEF, rules and pin-access count (inskew/kit.py) and the platform tracks it counts on
ROW := inskew/layout/row.py inskew/kit.py $(FLOW_HOME)/platforms/ihp-sg13g2/make_tracks.tcl

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/inskew_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
LIBS := $(CORNERS:%=build/lib/central/inskew_central_%.lib)
VERILOG := $(CELLS:%=build/verilog/central/%.v)
CHAR := inskew/characterise.py inskew/liberty.py inskew/cells.py cells/cells.toml signoff/central.limits.toml

# time a recipe line: $(call timed,NAME,COMMAND)
timed = t0=$$(date +%s); $(2); rc=$$?; echo "step $(1): $$(( $$(date +%s) - t0 )) s"; exit $$rc

.PHONY: all template study netlists benches gds lef views extract lib verilog block signoff pytest study-check views-check block-check test clean
all: netlists gds lef extract lib verilog

template:
	$(PYTHON) -m inskew.template

study:
	@$(call timed,study,$(PYTHON) -m inskew.study --write-sizing)

netlists: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc inskew/netlists.py
	@mkdir -p build/netlist
	$(PYTHON) -m inskew.netlists $*

benches: netlists
	$(PYTHON) -m inskew.fo4 isk_clkbuf_4

gds: $(GDS)
$(INVS:%=build/gds/%.gds): build/gds/%.gds: inskew/layout/inverter.py $(ROW) $(TABLES)
	$(PYTHON) -m inskew.layout.inverter $*
$(BUFS:%=build/gds/%.gds): build/gds/%.gds: inskew/layout/buffer.py $(ROW) $(TABLES)
	$(PYTHON) -m inskew.layout.buffer $*

lef: $(LEF)
build/lef/%.lef: build/gds/%.gds inskew/lef.py cells/template.toml inskew/template.py
	$(PYTHON) -m inskew.lef $*
build/lef/inskew_site.lef: inskew/lef.py cells/template.toml
	$(PYTHON) -m inskew.lef --site

# the netlists that characterisation and signoff simulate: signoff extract, with wire resistance (parasitics = "rc")
extract: $(EXTRACTED)
$(EXTRACTED) &: $(NETLISTS) $(GDS) signoff/central.toml
	signoff extract signoff/central.toml

# one ngspice process a cell and corner, as many at once as there are cores (architecture, section 6)
lib: $(LIBS)
$(LIBS) &: $(EXTRACTED) $(CHAR) $(LEF)
	@$(call timed,lib,$(PYTHON) -m inskew.characterise)

verilog: $(VERILOG)
$(VERILOG) &: build/lib/central/inskew_central_typ_1p20V_25C.lib inskew/verilog.py cells/cells.toml
	$(PYTHON) -m inskew.verilog

views: lef lib verilog
	cp $(LEF) lef/
	mkdir -p lib/central verilog/central
	cp $(LIBS) lib/central/
	cp $(VERILOG) verilog/central/
	$(PYTHON) -m inskew.characterise --report

# the central block (architecture, section 7, A11): ORFS from Verilog to GDS in its own work folder, on the
# committed LEF and Liberty and the GDS just built; [routed] in signoff/central.toml names the copies
BLOCK := build/block/central
block: $(BLOCK)/6_final.odb
$(BLOCK)/6_final.odb $(BLOCK)/6_final.gds &: $(wildcard block/central/*) $(GDS) $(wildcard lef/*.lef) $(wildcard lib/central/*.lib)
	rm -rf $(BLOCK)
	mkdir -p $(BLOCK)
	@t0=$$(date +%s); $(MAKE) --no-print-directory -C $(BLOCK) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/block/central/config.mk WORK_HOME=$(CURDIR)/$(BLOCK) NUM_CORES=$$(nproc) \
	  > $(BLOCK)/flow.log 2>&1; rc=$$?; echo "step block: $$(( $$(date +%s) - t0 )) s"; \
	  if [ $$rc != 0 ]; then tail -40 $(BLOCK)/flow.log; echo "block: the flow failed, see $(BLOCK)/flow.log"; exit $$rc; fi
	cp $(BLOCK)/results/ihp-sg13g2/central/base/6_final.odb $(BLOCK)/results/ihp-sg13g2/central/base/6_final.gds $(BLOCK)/

signoff: netlists gds lef block
	@$(call timed,signoff-central,signoff run signoff/central.toml)

pytest:
	@$(call timed,pytest,$(PYTHON) -m pytest -q tests --ignore=tests/test_study_checkset.py --ignore=tests/test_views.py \
	  --ignore=tests/block)

# the study's CI check set: re-simulated figures against the committed report (architecture, section 9)
study-check:
	@$(call timed,study-check,$(PYTHON) -m pytest -q tests/test_study_checkset.py)

# tests that simulate the built views against second simulations; they need the build
views-check:
	@$(call timed,views-check,$(PYTHON) -m pytest -q tests/test_views.py)

# tests that read the routed central block (design review S4: build/ is not committed, so they run after it)
block-check:
	@$(call timed,block-check,$(PYTHON) -m pytest -q tests/block)

test: pytest study-check
	@$(call timed,build,$(MAKE) --no-print-directory all)
	@$(MAKE) --no-print-directory views-check
	@$(MAKE) --no-print-directory block
	@$(MAKE) --no-print-directory block-check
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
