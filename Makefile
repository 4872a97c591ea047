# ufncl_thick: thick-oxide NCL threshold-gate cells for SKY130
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
SOURCES = $(filter-out %.behaviour.toml,$(wildcard cells/ufncl_*.toml))
CELLS = $(basename $(notdir $(SOURCES)))
LOGIC_CELLS = $(patsubst cells/%.behaviour.toml,%,$(shell grep -L '^function = "none"' cells/ufncl_*.behaviour.toml))
CORNERS = tt_025C_3v30 ss_100C_3v00

STAMP = build/cells.done
GDS = $(CELLS:%=build/gds/%.gds)
LEF = $(CELLS:%=build/lef/%.lef)
REPORTS = $(CELLS:%=build/reports/%.json)
EXTRACTED = $(LOGIC_CELLS:%=build/extracted/%.spice)
LIBERTY = $(CORNERS:%=build/lib/ufncl_thick__%.lib)
TT_LIBERTY = build/lib/ufncl_thick__tt_025C_3v30.lib
VERILOG = $(CELLS:%=build/verilog/%.v) $(CELLS:%=build/verilog/%.blackbox.v)
HOLD_DECK = build/hold/hold.sp

# What each step reads
LAYOUT_INPUTS = $(SOURCES) $(wildcard cells/ufncl_*.cdl) rules/sky130_thick.toml \
  $(wildcard ufncl/*.py) $(wildcard ufncl/primitives/*.py ufncl/router/*.py)
CHARACTERISER = $(wildcard cells/ufncl_*) rules/characterisation.toml signoff/ufncl.limits.toml \
  $(wildcard ufncl/characterise/*.py) ufncl/liberty.py ufncl/behaviour.py
VERILOG_INPUTS = $(wildcard cells/ufncl_*.behaviour.toml) ufncl/verilog.py ufncl/libread.py ufncl/behaviour.py
HOLD_INPUTS = $(wildcard cells/ufncl_*.toml cells/ufncl_*.cdl) rules/characterisation.toml ufncl/hold.py ufncl/cell.py ufncl/behaviour.py \
  ufncl/characterise/arcs.py ufncl/characterise/setup.py
BLOCK = build/block/6_final.odb
BLOCK_INPUTS = block/fa_stage.v block/config.mk block/fa_stage.sdc $(wildcard platform/ufncl/*) lef/ufncl_site.lef rules/sky130_thick.toml \
  $(wildcard ufncl/block/*.py) ufncl/libread.py

.PHONY: all cells extract characterise corners verilog hold liberty-check views block block-tb signoff pytest test clean
.DELETE_ON_ERROR:

# The corners run in parallel, so the Liberty is always made through the characterise target.
all:
	@$(MAKE) --no-print-directory characterise
	@$(MAKE) --no-print-directory verilog
	@$(MAKE) --no-print-directory hold

# GDS, LEF, figures and .mag under build/. `make cells` always draws; the other steps draw only after a change.
cells:
	$(PYTHON) -m ufncl.build

$(STAMP): $(LAYOUT_INPUTS)
	$(PYTHON) -m ufncl.build

# The build rewrites a view only when its bytes change, so an unchanged cell is not extracted again.
$(GDS) $(LEF) $(REPORTS): $(STAMP) ;

# Netlists that signoff simulates
extract: $(EXTRACTED)

$(EXTRACTED) &: $(GDS) $(LOGIC_CELLS:%=cells/%.cdl) signoff/ufncl.toml
	rm -f $(EXTRACTED)
	$(SIGNOFF) extract signoff/ufncl.toml $(LOGIC_CELLS)

# Liberty of each CI corner, the corners in parallel
characterise: $(EXTRACTED)
ifdef CELL
	$(PYTHON) -m ufncl.characterise --corner $(firstword $(CORNERS)) --cell $(CELL)
else
	$(MAKE) --no-print-directory -j2 corners
endif

corners: $(LIBERTY)

build/lib/ufncl_thick__%.lib: $(EXTRACTED) $(REPORTS) $(CHARACTERISER)
	$(PYTHON) -m ufncl.characterise --corner $*

# Verilog models and blackboxes, with specify delays from the typical Liberty
verilog: $(VERILOG)

$(VERILOG) &: $(TT_LIBERTY) $(VERILOG_INPUTS)
	rm -rf build/verilog
	$(PYTHON) -m ufncl.verilog --liberty $(TT_LIBERTY) --out build/verilog cells/ufncl_*.behaviour.toml

# Hold and quiescent bench of every threshold gate, from the behaviour files and cell sources
hold: $(HOLD_DECK)

$(HOLD_DECK): $(HOLD_INPUTS)
	$(PYTHON) -m ufncl.hold deck --out $@

# Checks of the typical Liberty against the hold bench and a hand calculation, once both are built
liberty-check: $(EXTRACTED) $(TT_LIBERTY) $(HOLD_INPUTS)
	$(PYTHON) -m pytest -q tests/flow

# Copy the built views over the committed ones
views: all
	mkdir -p lef verilog lib benches/hold
	cp $(LEF) lef/
	cp $(LIBERTY) lib/
	cp $(VERILOG) verilog/
	cp $(HOLD_DECK) benches/hold/

# The routed block, through OpenROAD-flow-scripts on platform/ufncl, with its loads checked at both CI corners
block: $(BLOCK)

$(BLOCK): $(BLOCK_INPUTS) $(GDS) $(LEF) $(LIBERTY)
	$(PYTHON) -m ufncl.block

signoff: all
	@$(MAKE) --no-print-directory block
	$(SIGNOFF) run signoff/ufncl.toml | tee build/signoff_ufncl.txt; test $${PIPESTATUS[0]} -eq 0
	@tail -n 1 build/signoff_ufncl.txt | grep -q -E '^SIGNOFF (PASS|OPEN)'

pytest:
	$(PYTHON) -m pytest -q

# Handshake bench of a block netlist, the hand one unless NETLIST names another, on the committed cell models
IVERILOG ?= iverilog
VVP ?= vvp
NETLIST ?= block/fa_stage.v
BLOCK_TB = build/block_tb/$(basename $(notdir $(NETLIST)))

block-tb:
	rm -rf $(BLOCK_TB)
	mkdir -p $(BLOCK_TB)
	$(IVERILOG) -g2012 -gspecify -o $(BLOCK_TB)/fa_stage_tb.vvp $(wildcard verilog/ufncl_*_1.v) $(NETLIST) tb/fa_stage_tb.v
	$(VVP) -n $(BLOCK_TB)/fa_stage_tb.vvp | tee $(BLOCK_TB)/fa_stage_tb.log; test $${PIPESTATUS[0]} -eq 0
	@tail -n 1 $(BLOCK_TB)/fa_stage_tb.log | grep -qx 'fa_stage_tb: PASS 8 of 8 DATA vectors'

# Each step runs once: the later stages find the earlier ones' outputs current.
test:
	@scripts/stage pytest $(MAKE) --no-print-directory pytest
	@scripts/stage cells $(MAKE) --no-print-directory cells
	@scripts/stage characterise $(MAKE) --no-print-directory characterise
	@scripts/stage liberty-check $(MAKE) --no-print-directory liberty-check
	@scripts/stage block $(MAKE) --no-print-directory block
	@scripts/stage handshake $(MAKE) --no-print-directory block-tb
	@scripts/stage handshake-routed $(MAKE) --no-print-directory block-tb NETLIST=$(BLOCK:.odb=.v)
	@scripts/stage signoff $(MAKE) --no-print-directory signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
