export DESIGN_NAME = link
export DESIGN_NICKNAME = link
export PLATFORM = ihp-sg13g2

export BLOCK_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(BLOCK_DIR)/../..)
CELLS := $(ROOT)/build

export VERILOG_FILES = $(BLOCK_DIR)/link.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# FITSWING CELLS
export ADDITIONAL_LEFS = $(CELLS)/lef/fitswing_sites.lef $(CELLS)/lef/fitswing_ddcd_4.lef $(CELLS)/lef/fitswing_rxen_1.lef
export ADDITIONAL_SITES = CoreSiteDouble
export ADDITIONAL_GDS = $(CELLS)/gds/fitswing_ddcd_4.gds $(CELLS)/gds/fitswing_rxen_1.gds
export ADDITIONAL_TYP_LIBS = $(CELLS)/lib/fitswing_ls_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(CELLS)/lib/fitswing_ls_slow_1p08V_125C.lib
export ADDITIONAL_FAST_LIBS = $(CELLS)/lib/fitswing_ls_fast_1p32V_m40C.lib
export DONT_USE_CELLS += fitswing_ddcd_4 fitswing_rxen_1

# FLOORPLAN
export DIE_AREA = 0 0 75 1060
export CORE_AREA = 10 10 65 1050
export IO_CONSTRAINTS = $(BLOCK_DIR)/io.tcl
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/protect.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/lanes.tcl
export PDN_TCL = $(BLOCK_DIR)/pdn.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/lines.tcl
export PRE_DETAIL_ROUTE_TCL = $(BLOCK_DIR)/keepout.tcl
export POST_DETAIL_ROUTE_TCL = $(BLOCK_DIR)/lines_wired.tcl
export PLACE_DENSITY = 0.30

# Fill cells only: the kit's decaps break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
