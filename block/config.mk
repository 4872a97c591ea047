# The full-adder stage on the ufncl platform
export DESIGN_NAME = fa_stage
export DESIGN_NICKNAME = fa_stage
export PLATFORM = ufncl
export PLATFORM_DIR = $(abspath $(dir $(DESIGN_CONFIG))../platform/ufncl)

export SYNTH_NETLIST_FILES = $(abspath $(dir $(DESIGN_CONFIG))fa_stage.v)
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(abspath $(dir $(DESIGN_CONFIG))fa_stage.sdc)

# Corners on whole sites (0.48 um) and whole rows (4.07 um), 100 sites by 12 rows of core
export DIE_AREA = 0 0 57.6 56.98
export CORE_AREA = 4.8 4.07 52.8 52.91

export OR_SEED = 1
export NUM_CORES ?= 1
