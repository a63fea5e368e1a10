PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
PDK_ROOT ?= /opt/pdk
STDCELL_LIB_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = vref_ctrl
export DESIGN_NICKNAME = vref_ctrl
export PLATFORM = ihp-sg13g2

# DESIGN
# The flow places the netlist of syn/vref_ctrl.tcl, the one that the SPICE
# benches simulate, with its stacked pd_n driver, rather than its own synthesis.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/vref_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/syn/vref_ctrl.v
export SDC_FILE = $(PROJECT_DIR)/flow/vref_ctrl.sdc

# CORNERS
export CORNERS = slow fast
export TYP_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's power ring sits between the die edge and the core, and its
# TopMetal straps need a core more than 40 um wide (PDN-0185). The core
# corners lie on the site and row grid.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20.16 22.68 80.16 79.38
export PLACE_DENSITY = 0.3

# ROUTE
# Fillers go in ahead of the detailed router, so that its check covers them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_DIR)/flow/fill.tcl
export DETAILED_ROUTE_END_ITERATION = 10
