# Inskew: targets named for views, in flow order.
#   make            the library views: netlists, gds, lef (all into build/)
#   make test       every test (the study's check set its own step), the build, and the sign-off of the central cells
#   make views      copy the built LEF into the committed lef/ (a deliberate refresh; [[rebuilt]] compares them)
#   make template   re-read the kit's LEF and GDS into cells/template.toml (committed, generated)
#   make benches    rewrite the committed signoff benches (benches/fo4_CELL.sp) from the netlists' ports
#   make study      the whole P/N study: docs/study/ and the rows of cells/sizing.toml and xschem/ it sizes
#                   (about 4,000 transients; not in CI, which runs its tests and check set)
SHELL := /bin/bash
PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

INVS := isk_inv_1 isk_inv_4
BUFS := isk_buf_4 isk_clkbuf_4
CELLS := $(INVS) $(BUFS)
TABLES := cells/sizing.toml cells/template.toml inskew/sizing.py inskew/template.py
ROW := inskew/layout/row.py

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) build/lef/inskew_site.lef

# time a recipe line: $(call timed,NAME,COMMAND)
timed = t0=$$(date +%s); $(2); rc=$$?; echo "step $(1): $$(( $$(date +%s) - t0 )) s"; exit $$rc

.PHONY: all template study netlists benches gds lef views extract signoff pytest study-check test clean
all: netlists gds lef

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

views: lef
	cp $(LEF) lef/

extract: netlists gds lef
	signoff extract signoff/central.toml

signoff: netlists gds lef
	@$(call timed,signoff-central,signoff run signoff/central.toml)

pytest:
	@$(call timed,pytest,$(PYTHON) -m pytest -q tests --ignore=tests/test_study_checkset.py)

# the study's CI check set: re-simulated figures against the committed report (architecture, section 9)
study-check:
	@$(call timed,study-check,$(PYTHON) -m pytest -q tests/test_study_checkset.py)

test: pytest study-check
	@$(call timed,build,$(MAKE) --no-print-directory all)
	@$(MAKE) --no-print-directory signoff

clean:
	rm -rf build
