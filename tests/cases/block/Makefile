# Stand-in for the Makefile of OpenROAD-flow-scripts in the tests of make block. Each stage target writes the files
# that the real stage leaves for the driver, and STUB_FAIL, STUB_VIOLATIONS, STUB_METRICS, STUB_NETLIST and
# STUB_NO_GDS set what the test needs.
RESULTS = $(WORK_HOME)/results/ufncl/fa_stage/base
LOGS = $(WORK_HOME)/logs/ufncl/fa_stage/base
STUB_METRICS ?= {"finish__design__instance__count": 19, "finish__design__core__area": 1125.27, "finish__design__instance__utilization": 0.446}
STAGES = do-yosys do-1_synth do-floorplan do-place do-cts do-route do-finish do-gds

.PHONY: $(STAGES)
$(STAGES):
	@if [ "$@" = "$(STUB_FAIL)" ]; then echo "stub: $@ failed"; exit 3; fi
	@mkdir -p $(RESULTS) $(LOGS)
	@echo "stub: $@"
	@case $@ in \
	  do-route) printf '{"detailedroute__route__drc_errors": %s, "detailedroute__route__wirelength": 380}\n' \
	    "$${STUB_VIOLATIONS:-0}" > $(LOGS)/5_2_route.json ;; \
	  do-finish) printf '%s\n' '$(STUB_METRICS)' > $(LOGS)/6_report.json; \
	    cp "$(STUB_NETLIST)" $(RESULTS)/6_final.v; echo odb > $(RESULTS)/6_final.odb; echo def > $(RESULTS)/6_final.def ;; \
	  do-gds) [ -n "$${STUB_NO_GDS:-}" ] || echo gds > $(RESULTS)/6_final.gds ;; \
	esac
