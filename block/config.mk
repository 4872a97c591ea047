# The full-adder stage on the ufncl platform
export DESIGN_NAME = fa_stage
export DESIGN_NICKNAME = fa_stage
export PLATFORM = ufncl
export PLATFORM_DIR = $(abspath $(dir $(DESIGN_CONFIG))../platform/ufncl)

export SYNTH_NETLIST_FILES = $(abspath $(dir $(DESIGN_CONFIG))fa_stage.v)
export VERILOG_FILES = $(SYNTH_NETLIST_FILES)
export SDC_FILE = $(abspath $(dir $(DESIGN_CONFIG))fa_stage.sdc)

# Corners on whole sites (0.48 um) and whole rows (4.07 um)
export DIE_AREA = 0 0 44.16 40.7
export CORE_AREA = 4.8 4.07 39.36 36.63

export OR_SEED = 1
export NUM_CORES ?= 1
