# Issue 13: the voltage-temperature model (docs/vt-model.md).
#
#   make vt-model            the fit grid (corners/vt-fit.grid: one ngspice session per cell and band,
#                            4 x 4 index points, -40/25/125 C) for VT_CELLS, the model fit
#                            ($(RESULTS)/vt-model/<cell>.vtm), the held-out direct check and the
#                            inversion comparison (reports/vt-model.md), and a Liberty at a corner
#                            never simulated (VT_LIB_VDD, VT_LIB_TEMP) read by OpenSTA
#   make vt-model-direct     `joulescale direct` on that Liberty (the 5 % bar at the unsimulated corner)
#
# The grid costs most: about 7 min of CPU per cell on an idle machine, more at the
# lowest VDDs (isobufsrc_4: 8-22 min per band below 0.45 V on a loaded machine).

VT_CELLS ?= lpflow_clkinvkapwr_2 lpflow_isobufsrc_4
VT_GRID_FILE ?= corners/vt-fit.grid
VT_DIR ?= $(RESULTS)/vt-fit
VT_OUT ?= $(RESULTS)/vt-model
VT_JOBS ?= $(if $(filter 1 2 3,$(JOBS)),$(JOBS),3)
VT_LIB_VDD ?= 0.9
VT_LIB_TEMP ?= 60
VT_LIB_CELL ?= lpflow_clkinvkapwr_2
VT_LIB = $(VT_OUT)/lib/sky130_fd_sc_hd__$(VT_LIB_CELL)__vt_$(VT_LIB_VDD)V_$(VT_LIB_TEMP)C.lib

.PHONY: vt-model vt-grid vt-model-direct

# Every (cell, band) session; exit 3 (some points did not switch) keeps the CSV:
# those points are listed in the model file and the report, never given a value.
vt-grid: build
	@$(JS) grid --grid $(VT_GRID_FILE) --plan $(VT_DIR) >/dev/null
	@for c in $(VT_CELLS); do for b in $$($(JS) grid --grid $(VT_GRID_FILE) --list bands); do \
	  [ -f $(VT_DIR)/$$b/sky130_fd_sc_hd__$$c.csv ] || echo "$$c $$b"; done; done | \
	  xargs -r -P $(VT_JOBS) -n 2 sh -c 'mkdir -p $(VT_DIR)/$$1 && $(JS) characterise --cell $$0 \
	    --corner $(VT_DIR)/corners/$$1.corner --out $(VT_DIR)/$$1 --cache $(CACHE) -q 2>/dev/null; \
	    r=$$?; [ $$r -eq 0 ] || [ $$r -eq 3 ] || { echo "vt-grid: $$0 band $$1 failed (exit $$r)" >&2; exit 255; }'

vt-model: vt-grid
	$(JS) vt-model --grid $(VT_GRID_FILE) --results $(VT_DIR) --out $(VT_OUT) \
	  --cells $(subst $(space),$(comma),$(strip $(VT_CELLS))) --cache $(CACHE) --jobs $(VT_JOBS) \
	  --points 1 --also-vdds none --report reports/vt-model.md || [ $$? -eq 3 ]
	$(JS) liberty --model $(VT_OUT)/sky130_fd_sc_hd__$(VT_LIB_CELL).vtm --vdd $(VT_LIB_VDD) --temp $(VT_LIB_TEMP) --out $(VT_LIB)
	JS_LIBERTY_FILES="$(VT_LIB)" sta -no_init -no_splash -exit tcl/read_liberty.tcl

vt-model-direct:
	$(JS) direct --corner $(basename $(VT_LIB)).corner --lib $(VT_LIB) --cells $(VT_LIB_CELL) --points 4 \
	  --chain-points 0 --cache $(CACHE) --jobs $(VT_JOBS) --report $(VT_OUT)/direct-$(VT_LIB_VDD)V-$(VT_LIB_TEMP)C.md
comma := ,
space := $(subst ,, )
