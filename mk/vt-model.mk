# Issue 22: the voltage-temperature model (docs/vt-model.md).
#
#   make vt-data        per cell of VT_CELLS: the probe (one ngspice session per fit
#                       temperature: where the cell switches, how fast), the plan
#                       (`joulescale vt-plan`), then one session per switching fit point
#   make vt-model       the fit; every design against direct runs at the plan's selection
#                       points, which choose each cell's design; that design against
#                       direct runs at the held-out points, which choose nothing;
#                       reports/vt-model.md (exit 3 while a (cell, VDD region) that is
#                       not left out misses its 5 % gate; reports/unmet.md's Left out
#                       table names those that are)
#   make vt-model-lib   a Liberty from the model at VT_LIB_VDD, VT_LIB_TEMP (by default a
#                       held-out point), read by OpenSTA, then `joulescale direct` on it; refused
#                       (JS-3660, exit 1, no file) where the cell's model is left out
#                       in VT_LIB_VDD's region
#
# Every session is one job of `xargs -P $(JOBS)`: all cells' points share the cores.

VT_PLAN ?= corners/lab-vt.plan
VT_CELLS ?= lpflow_clkinvkapwr_2 lpflow_isobufsrc_4
VT_DIR ?= $(RESULTS)/vt
VT_OUT ?= $(RESULTS)/vt-model
VT_REPORT ?= reports/vt-model.md
# Held-out points to check (VDD:T,...); empty: every held-out point of the plan.
VT_CHECK ?=
# More `joulescale vt-model` flags (e.g. --no-inversion --points 2 for CI's sample).
VT_FLAGS ?=
VT_LIB_VDD ?= 0.725
VT_LIB_TEMP ?= 70
VT_LIB_CELL ?= lpflow_isobufsrc_4
VT_LIB = $(VT_OUT)/lib/sky130_fd_sc_hd__$(VT_LIB_CELL)__vt_$(VT_LIB_VDD)V_$(VT_LIB_TEMP)C.lib

# The build first (empty: the binary is there already, as in the CI test that
# runs these targets while other tests use the build folder).
VT_BUILD ?= build

.PHONY: vt-probe vt-data vt-model vt-model-lib

# One characterise per corner file; exit 3 (points that did not switch) keeps the
# CSV: those points are listed, never given a value.
VT_RUN = xargs -r -P $(JOBS) -n 2 sh -c 'd=$${1%.corner}; mkdir -p $$d && $(JS) characterise --cell $$0 \
	  --corner $$1 --out $$d --cache $(CACHE) -q 2>$$d.log; r=$$?; \
	  [ $$r -eq 0 ] || [ $$r -eq 3 ] || { echo "vt: $$0 $$1 failed (exit $$r), see $$d.log" >&2; exit 255; }'

vt-probe: $(VT_BUILD)
	@for c in $(VT_CELLS); do $(JS) vt-plan --plan $(VT_PLAN) --cell $$c --out $(VT_DIR)/$$c --probe-corners \
	  --cache $(CACHE) | sed "s|^|$$c |"; done | $(VT_RUN)
	@for c in $(VT_CELLS); do $(JS) vt-plan --plan $(VT_PLAN) --cell $$c --out $(VT_DIR)/$$c || exit 1; done

vt-data: vt-probe
	@for c in $(VT_CELLS); do for t in $$(cat $(VT_DIR)/$$c/points.list); do \
	  [ -f $(VT_DIR)/$$c/points/$$t/sky130_fd_sc_hd__$$c.csv ] || echo "$$c $(VT_DIR)/$$c/points/$$t.corner"; \
	  done; done | $(VT_RUN)

vt-model: vt-data
	$(JS) vt-model --plan $(VT_PLAN) --results $(VT_DIR) --out $(VT_OUT) \
	  --cells $(subst $(space),$(comma),$(strip $(VT_CELLS))) --cache $(CACHE) --jobs $(JOBS) \
	  --report $(VT_REPORT) $(if $(VT_CHECK),--check $(VT_CHECK)) $(VT_FLAGS)

vt-model-lib:
	$(JS) liberty --model $(VT_OUT)/sky130_fd_sc_hd__$(VT_LIB_CELL).vtm --vdd $(VT_LIB_VDD) --temp $(VT_LIB_TEMP) --out $(VT_LIB)
	JS_LIBERTY_FILES="$(VT_LIB)" sta -no_init -no_splash -exit tcl/read_liberty.tcl
	$(JS) direct --corner $(basename $(VT_LIB)).corner --lib $(VT_LIB) --cells $(VT_LIB_CELL) --points 4 \
	  --chain-points 0 --cache $(CACHE) --jobs $(JOBS) --report $(VT_OUT)/direct-$(VT_LIB_CELL)-$(VT_LIB_VDD)V-$(VT_LIB_TEMP)C.md
comma := ,
space := $(subst ,, )
