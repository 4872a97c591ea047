# OpenROAD-flow-scripts platform of the ufncl_thick library
UFNCL_ROOT := $(abspath $(PLATFORM_DIR)/../..)

export PROCESS = 130

# Technology from the kit, cells from our own build
export TECH_LEF = $(UFNCL_ROOT)/build/platform/sky130_fd_sc_hd__nom.tlef
export SC_LEF = $(UFNCL_ROOT)/lef/ufncl_site.lef
export ADDITIONAL_LEFS = $(sort $(wildcard $(UFNCL_ROOT)/build/lef/ufncl_*.lef))
export LIB_FILES = $(UFNCL_ROOT)/build/lib/ufncl_thick__tt_025C_3v30.lib
export GDS_FILES = $(sort $(wildcard $(UFNCL_ROOT)/build/gds/ufncl_*.gds))
# Site, tracks, rails and tap pitch of the rule table, written by make block
export UFNCL_TEMPLATE = $(UFNCL_ROOT)/build/platform/template.tcl

# Floorplan
export PLACE_SITE = ufncl_site
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export IO_PLACER_H = met3
export IO_PLACER_V = met2
export TAP_CELL_NAME = ufncl_tap_1
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export PLACE_DENSITY ?= 0.50

# The netlist is kept as written
export PRE_FLOORPLAN_TCL = $(PLATFORM_DIR)/keep_netlist.tcl
export POST_SYNTH_TCL = $(PLATFORM_DIR)/dont_touch.tcl
export PRE_GLOBAL_PLACE_TCL = $(PLATFORM_DIR)/keep_netlist.tcl
export PRE_RESIZE_TCL = $(PLATFORM_DIR)/keep_netlist.tcl
export PRE_CTS_TCL = $(PLATFORM_DIR)/keep_netlist.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PLATFORM_DIR)/keep_netlist.tcl
export PRE_DETAIL_ROUTE_TCL = $(PLATFORM_DIR)/keep_netlist.tcl
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_ANTENNA_REPAIR_PRE_GRT = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export REMOVE_ABC_BUFFERS = 1

# Route
export MIN_ROUTING_LAYER = met1
export MAX_ROUTING_LAYER = met5
export ROUTING_LAYER_ADJUSTMENT = 0.2

# Fill
export FILL_CELLS = ufncl_fill_1
export DONT_USE_CELLS = $(TAP_CELL_NAME) $(FILL_CELLS)
export USE_FILL = 0

# GDS merge
export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/ufncl.lyt
