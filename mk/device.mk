# Issue 6: device parameters from sweeps, and the trip voltage V_M beside
# β-ratio modulation for UDVS, Eq. 4, 9 and 10.  Included by the Makefile.
#
#   make device   results/device/*.csv and reports/device-parameters.md
#   make trip     results/trip/*.csv, reports/trip-voltage.md and the V_M plot
#
# Both share the run cache: trip reuses the device decks' results.

DEVICE_OUT ?= $(RESULTS)/device
TRIP_OUT ?= $(RESULTS)/trip
# At most 4 ngspice sessions at once (one per deck).
DEVICE_JOBS ?= $(shell n=$(JOBS); [ $$n -gt 4 ] && n=4; echo $$n)

.PHONY: device trip

device: build
	$(JS) device --out $(DEVICE_OUT) --cache $(CACHE) --report reports/device-parameters.md --jobs $(DEVICE_JOBS)

trip: build plot-tool
	$(JS) trip --out $(TRIP_OUT) --cache $(CACHE) --report reports/trip-voltage.md --jobs $(DEVICE_JOBS)
	python3 scripts/plot.py $(TRIP_OUT)
