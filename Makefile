# Inskew: targets named for views
SHELL := /bin/bash
PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
FLOW_HOME ?= /opt/orfs/flow

# read the cell names and kinds from cells/cells.toml
INVS := $(shell PYTHONPATH=$(CURDIR) $(PYTHON) -m inskew.cells inv)
BUFS := $(shell PYTHONPATH=$(CURDIR) $(PYTHON) -m inskew.cells buf)
CELLS := $(INVS) $(BUFS)
ifeq ($(strip $(INVS)),)
$(error cells/cells.toml gave no inverter: see python -m inskew.cells)
endif
TABLES := cells/sizing.toml cells/template.toml inskew/sizing.py inskew/template.py
# the layout also reads the kit's LEF and rules and the platform's routing tracks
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

.PHONY: all template study netlists benches gds lef views extract lib verilog block block-buftree signoff pytest study-check views-check block-check test clean
all: netlists gds lef extract lib verilog

template:
	$(PYTHON) -m inskew.template

study:
	@$(call timed,study,$(PYTHON) -m inskew.study --write-sizing)

netlists: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc inskew/netlists.py
	@mkdir -p build/netlist
	$(PYTHON) -m inskew.netlists $*

# name a cell of cells/cells.toml that has no drawing
xschem/%.sch xschem/%.sym:
	@echo "netlists: $@ not found: every cell of cells/cells.toml needs its xschem schematic and symbol"; exit 1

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

# extract with wire resistance (parasitics = "rc"), as signoff simulates
extract: $(EXTRACTED)
$(EXTRACTED) &: $(NETLISTS) $(GDS) signoff/central.toml
	signoff extract signoff/central.toml

# characterise each cell and corner in its own ngspice process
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

# place and route the central block with ORFS, one stage at a time: $(call flow,WORK_HOME,DESIGN_CONFIG)
# The flow reads the committed LEF and Liberty and the GDS just built; [routed] in signoff/central.toml names the
# copies of its final database and GDS.
BLOCK_STAGES := synth floorplan place cts route finish
define flow
	rm -rf $(1)
	mkdir -p $(1)
	$(PYTHON) -c "from inskew.repo import commit; print(commit())" > $(1)/commit
	@echo "block: ORFS on ihp-sg13g2 with $(2), output in $(1)/flow.log, stage logs in $(1)/logs/ihp-sg13g2/central/base/"
	@t0=$$(date +%s); n=0; for stage in $(BLOCK_STAGES); do n=$$((n + 1)); \
	  $(MAKE) --no-print-directory -C $(1) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	    DESIGN_CONFIG=$(CURDIR)/$(2) WORK_HOME=$(CURDIR)/$(1) NUM_CORES=$$(nproc) \
	    $$stage >> $(1)/flow.log 2>&1; rc=$$?; \
	  if [ $$rc != 0 ]; then tail -40 $(1)/flow.log; echo "block: $$stage failed, see $(1)/flow.log"; exit $$rc; fi; \
	  echo "block: $$stage done, $$n/$(words $(BLOCK_STAGES)), $$(( $$(date +%s) - t0 )) s"; done; \
	  echo "step block: $$(( $$(date +%s) - t0 )) s"
	cp $(1)/results/ihp-sg13g2/central/base/6_final.odb $(1)/results/ihp-sg13g2/central/base/6_final.gds $(1)/
endef
BLOCK := build/block/central
BLOCK_INPUTS := $(filter-out block/central/buftree.mk,$(wildcard block/central/*)) $(GDS) $(wildcard lef/*.lef) \
  $(wildcard lib/central/*.lib)
block: $(BLOCK)/6_final.odb
$(BLOCK)/6_final.odb $(BLOCK)/6_final.gds &: $(BLOCK_INPUTS)
	$(call flow,$(BLOCK),block/central/config.mk)

# the same block with its clock tree built from isk_buf_4, outside CI
BUFTREE := build/block/buftree
block-buftree: $(BUFTREE)/6_final.odb
$(BUFTREE)/6_final.odb $(BUFTREE)/6_final.gds &: $(BLOCK_INPUTS) block/central/buftree.mk
	$(call flow,$(BUFTREE),block/central/buftree.mk)

signoff: netlists gds lef block
	@$(call timed,signoff-central,signoff run signoff/central.toml)

pytest:
	@$(call timed,pytest,$(PYTHON) -m pytest -q tests --ignore=tests/test_study_checkset.py --ignore=tests/test_views.py \
	  --ignore=tests/block)

# re-simulate the study's check set against its committed report
study-check:
	@$(call timed,study-check,$(PYTHON) -m pytest -q tests/test_study_checkset.py)

# test the built views against second simulations
views-check:
	@$(call timed,views-check,$(PYTHON) -m pytest -q tests/test_views.py)

# test the routed central block
# These tests read build/, which is not committed, so they run after `make block`.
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
