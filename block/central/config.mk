# The central block on the ihp-sg13g2 platform: only what differs from the platform's config.mk.
# Built by `make block` from the project's root (architecture, section 7, A11).
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
INSKEW := $(abspath $(BLOCK_DIR)/../..)
INSKEW_CELLS := isk_inv_1 isk_inv_4 isk_buf_4 isk_clkbuf_4

export DESIGN_NAME = central
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/central.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# The project's cells: the committed LEF of each cell (not the site file: the platform defines CoreSite), the
# GDS that `make gds` builds, and the committed Liberty of each corner. The platform reads the per-corner
# ADDITIONAL_*_LIBS into its LIB_FILES; ADDITIONAL_LIBS alone does not reach them (design review S7).
export ADDITIONAL_LEFS     = $(INSKEW_CELLS:%=$(INSKEW)/lef/%.lef)
export ADDITIONAL_GDS      = $(INSKEW_CELLS:%=$(INSKEW)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS = $(INSKEW)/lib/central/inskew_central_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(INSKEW)/lib/central/inskew_central_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(INSKEW)/lib/central/inskew_central_fast_1p32V_m40C.lib
export CORNERS = slow fast

# Supplies connected, then the data path's isk_* instances kept, before floorplan.tcl removes buffers.
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl

# The clock tree from the matched clock buffer alone. CTS_ARGS replaces the flow's arguments (scripts/cts.tcl),
# so it repeats them with the buffer list, and adds -dont_use_dummy_load: by default CTS hangs kit inverters on
# leaf nets as dummy loads, and the tree would then hold kit cells.
export CTS_BUF_LIST = isk_clkbuf_4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list $(CTS_BUF_LIST) -dont_use_dummy_load

# A block as dense as a user would place it (the routing probe ran at 33 to 41 %).
export CORE_UTILIZATION = 60
