# Issue 17: what the layout's junction areas change at cold, low VDD.
#   make junction   V_M of lpflow_clkinvkapwr_2 A->Y and the off-state currents of its output
#                   transistors from the kit netlist and from the Magic-extracted one; writes
#                   $(JUNCTION_OUT)/junction-*.csv and the `junction` section of
#                   reports/trip-voltage.md and reports/device-parameters.md (`make trip` and
#                   `make device` keep that section when they rewrite the rest).
JUNCTION_OUT ?= $(RESULTS)/junction

.PHONY: junction
junction: build
	@mkdir -p $(JUNCTION_OUT)
	$(JS) junction --out $(JUNCTION_OUT) --cache $(CACHE) \
	    --trip-report reports/trip-voltage.md --device-report reports/device-parameters.md
