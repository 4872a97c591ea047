# ufncl_thick: thick-oxide NCL threshold-gate cells for SKY130
SHELL := /bin/bash
PYTHON ?= python3
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = $(basename $(notdir $(filter-out %.behaviour.toml,$(wildcard cells/ufncl_*.toml))))
LOGIC_CELLS = $(patsubst cells/%.behaviour.toml,%,$(shell grep -L '^function = "none"' cells/ufncl_*.behaviour.toml))
CORNERS = tt_025C_3v30 ss_100C_3v00
TT_LIBERTY = build/lib/ufncl_thick__tt_025C_3v30.lib

.PHONY: all cells extract characterise verilog views signoff pytest test clean

all: cells characterise verilog

# GDS, LEF and figures under build/, then .mag read back by Magic
cells:
	$(PYTHON) -m ufncl.build
	mkdir -p build/mag
	cd build/mag && for cell in $(CELLS); do \
	  printf 'gds read ../gds/%s.gds\nload %s\nsave %s\nquit -noprompt\n' $$cell $$cell $$cell > $$cell.tcl; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $$cell.tcl > $$cell.magic.log 2>&1 || exit 1; \
	  test -s $$cell.mag || { echo "Magic wrote no $$cell.mag"; exit 1; }; \
	done

# Netlists that signoff simulates, then the Liberty of each CI corner, the corners in parallel
extract: cells
	signoff extract signoff/ufncl.toml $(LOGIC_CELLS)

characterise: extract
ifdef CELL
	$(PYTHON) -m ufncl.characterise --corner $(firstword $(CORNERS)) --cell $(CELL)
else
	$(MAKE) --no-print-directory -j2 $(addprefix corner-,$(CORNERS))
endif

corner-%:
	$(PYTHON) -m ufncl.characterise --corner $*

$(TT_LIBERTY):
	$(MAKE) --no-print-directory characterise

# Verilog models and blackboxes, with specify delays from the typical Liberty
verilog: $(TT_LIBERTY)
	$(PYTHON) -m ufncl.verilog --liberty $(TT_LIBERTY) --out build/verilog cells/ufncl_*.behaviour.toml

# Copy the built views over the committed ones
views: cells verilog
	mkdir -p lef verilog lib
	cp build/lef/ufncl_*_1.lef lef/
	cp $(foreach corner,$(CORNERS),build/lib/ufncl_thick__$(corner).lib) lib/
	cp build/verilog/ufncl_*_1.v build/verilog/ufncl_*_1.blackbox.v verilog/

signoff: cells verilog
	mkdir -p build
	signoff run signoff/ufncl.toml | tee build/signoff_ufncl.txt; test $${PIPESTATUS[0]} -eq 0
	@tail -n 1 build/signoff_ufncl.txt | grep -q -E '^SIGNOFF (PASS|OPEN)'

pytest:
	$(PYTHON) -m pytest -q

test:
	@scripts/stage pytest $(MAKE) --no-print-directory pytest
	@scripts/stage cells $(MAKE) --no-print-directory cells
	@scripts/stage characterise $(MAKE) --no-print-directory characterise
	@scripts/stage signoff $(MAKE) --no-print-directory signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
