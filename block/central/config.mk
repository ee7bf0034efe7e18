# Central block: what differs from the ihp-sg13g2 platform's config.mk
BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
INSKEW := $(abspath $(BLOCK_DIR)/../..)
INSKEW_CELLS := isk_inv_1 isk_inv_4 isk_buf_4 isk_clkbuf_4

export DESIGN_NAME = central
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(BLOCK_DIR)/central.v
export SDC_FILE      = $(BLOCK_DIR)/constraint.sdc

# add the project's cells
# The site LEF is left out because the platform defines CoreSite. The Liberty goes in per corner, because this
# platform reads ADDITIONAL_*_LIBS into its LIB_FILES and ADDITIONAL_LIBS alone does not reach them.
export ADDITIONAL_LEFS     = $(INSKEW_CELLS:%=$(INSKEW)/lef/%.lef)
export ADDITIONAL_GDS      = $(INSKEW_CELLS:%=$(INSKEW)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS = $(INSKEW)/lib/central/inskew_central_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(INSKEW)/lib/central/inskew_central_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(INSKEW)/lib/central/inskew_central_fast_1p32V_m40C.lib
export CORNERS = slow fast

# connect supplies, then keep the data path
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/dont_touch.tcl

# build the clock tree from isk_clkbuf_4 alone
# CTS_ARGS replaces the flow's arguments (scripts/cts.tcl), so it repeats them. -dont_use_dummy_load stops CTS
# from hanging kit inverters on leaf nets as dummy loads.
export CTS_BUF_LIST = isk_clkbuf_4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list $(CTS_BUF_LIST) -dont_use_dummy_load

# place as densely as a user would
export CORE_UTILIZATION = 60
