# The voltage-temperature grid (issue 12): corners/NAME.grid.
#
#   make grid GRID=lab-vt             every cell of GRID_CELLS over the grid: one ngspice
#                                     session per cell and band, a Liberty per cell and
#                                     point, one merged Liberty per point
#                                     ($(RESULTS)/lab-vt/lib/<tag>.lib), read by OpenSTA
#   make lib GRID=lab-vt POINT=tt_1p30V_n40C
#                                     the merged Liberty of one point (its band only)
#   make grid-points GRID=lab-vt      the point tags
#   make inversion GRID=lab-vt        reports/inversion.md (both methods, every arc)
#   make grid-direct GRID=lab-vt      direct one-point runs at seeded (VDD, T) pairs -> reports/grid-direct.md
#   make datasheets GRID=lab-vt       one datasheet per cell ($(RESULTS)/lab-vt/datasheets)
#
# GRID defaults to lab-vt for these targets.  The plan ($(RESULTS)/GRID/plan.mk:
# bands and points, `joulescale grid --plan`) is remade when the grid file changes.

ifneq ($(filter grid grid-points inversion grid-direct datasheets bench-grid,$(MAKECMDGOALS)),)
GRID ?= lab-vt
endif
GRID_CELLS ?= $(CELLS)
GRID_JOBS ?= $(if $(filter 1 2 3,$(JOBS)),$(JOBS),4)

ifneq ($(GRID),)
GRID_FILE ?= corners/$(GRID).grid
GRID_DIR = $(RESULTS)/$(GRID)
GRID_PLAN = $(GRID_DIR)/plan.mk

# A band: one characterise per cell (the session loops over the band's VDDs and
# every temperature).  Exit 3 (some points failed or did not switch) keeps the
# CSV: those points are named on stderr and get no Liberty, the others do.
define GRID_BAND_RULES
$(GRID_DIR)/$(1)/sky130_fd_sc_hd__%.csv: $(GRID_DIR)/corners/$(1).corner
	@mkdir -p $$(@D)
	@$(JS) characterise --cell $$* --corner $$< --out $$(@D) --cache $(CACHE) -q || [ $$$$? -eq 3 ]
endef

# A point: each cell's Liberty at the point (from its band's CSV), merged into one.
define GRID_POINT_RULES
$(GRID_DIR)/$(2)/sky130_fd_sc_hd__%__$(1).lib: $(GRID_DIR)/$(2)/sky130_fd_sc_hd__%.csv $(GRID_DIR)/corners/$(2).corner
	@$(JS) liberty --cell $$* --corner $(GRID_DIR)/corners/$(2).corner --point $(1) --csv $$< --out $$@ >/dev/null
$(GRID_DIR)/lib/$(1).lib: $(foreach c,$(GRID_CELLS),$(GRID_DIR)/$(2)/sky130_fd_sc_hd__$(c)__$(1).lib) $(GRID_DIR)/points/$(1).corner
	@mkdir -p $$(@D)
	@$(JS) merge --corner $(GRID_DIR)/points/$(1).corner --out $$@ $(foreach c,$(GRID_CELLS),$(GRID_DIR)/$(2)/sky130_fd_sc_hd__$(c)__$(1).lib) >/dev/null
endef

-include $(GRID_PLAN)
$(GRID_PLAN): $(GRID_FILE) $(wildcard $(JS))
	@$(MAKE) --no-print-directory build GRID= >/dev/null
	@$(JS) grid --grid $< --plan $(GRID_DIR)

GRID_LIBS = $(foreach p,$(GRID_POINTS),$(GRID_DIR)/lib/$(p).lib)
.SECONDARY: $(foreach b,$(GRID_BANDS),$(foreach c,$(GRID_CELLS),$(GRID_DIR)/$(b)/sky130_fd_sc_hd__$(c).csv))
endif

.PHONY: grid grid-points grid-lib-point inversion grid-direct datasheets
grid: build
	@test -n "$(GRID)" || { echo "grid: GRID=NAME (corners/NAME.grid) is required" >&2; exit 2; }
	-$(MAKE) --no-print-directory -k -j $(GRID_JOBS) $(GRID_LIBS)
	@missing=""; for l in $(GRID_LIBS); do [ -f $$l ] || missing="$$missing $$(basename $$l .lib)"; done; \
	  echo "grid $(GRID): $$(ls $(GRID_DIR)/lib/*.lib 2>/dev/null | wc -l) of $(words $(GRID_LIBS)) point libraries$${missing:+; none (a cell failed or did not switch there, see above) at:$$missing}"
	JS_LIBERTY_FILES="$$(ls $(GRID_DIR)/lib/*.lib | tr '\n' ' ')" sta -no_init -no_splash -exit tcl/read_liberty.tcl

grid-points:
	@$(JS) grid --grid $(GRID_FILE) --list points

# `make lib GRID=... POINT=...` (mk/liberty.mk hands over here).
grid-lib-point:
	@test -n "$(POINT)" || { echo "lib: GRID=$(GRID) needs POINT=<tag> (make grid-points GRID=$(GRID))" >&2; exit 2; }
	@$(JS) grid --grid $(GRID_FILE) --list points | grep -qx '$(POINT)\( EXTRAPOLATED\)\?' || \
	  { echo "lib: grid $(GRID) has no point $(POINT) (make grid-points GRID=$(GRID))" >&2; exit 2; }
	$(MAKE) --no-print-directory -j $(GRID_JOBS) $(GRID_DIR)/lib/$(POINT).lib
	JS_LIBERTY_FILES="$(GRID_DIR)/lib/$(POINT).lib" sta -no_init -no_splash -exit tcl/read_liberty.tcl

INVERSION_REPORT ?= reports/inversion.md
INVERSION_RUN = $(JS) inversion --grid $(GRID_FILE) --libs $(GRID_DIR)/lib --cells $(subst $(space),$(comma),$(strip $(GRID_CELLS))) \
	  --cache $(CACHE) --jobs $(GRID_JOBS) --out $(GRID_DIR)/inversion --report $(INVERSION_REPORT)
inversion: grid
	$(INVERSION_RUN)

GRID_DIRECT_POINTS ?= 2
GRID_DIRECT_REPORT ?= reports/grid-direct.md
grid-direct: grid
	$(JS) grid-direct --grid $(GRID_FILE) --libs $(GRID_DIR)/lib --cells $(subst $(space),$(comma),$(strip $(GRID_CELLS))) \
	  --points $(GRID_DIRECT_POINTS) --cache $(CACHE) --jobs $(GRID_JOBS) --report $(GRID_DIRECT_REPORT)

# The datasheets also when a row of the inversion check disagrees (exit 3):
# they show what was measured and leave that row's inversion voltage out
# (reports/inversion.md says which rows); make then exits 3, as the gate missed.
datasheets: plot-tool grid
	rc=0; $(INVERSION_RUN) || rc=$$?; [ $$rc -eq 0 ] || [ $$rc -eq 3 ] || exit $$rc; \
	$(foreach c,$(GRID_CELLS),$(JS) datasheet --cell $(c) --grid $(GRID_FILE) --results $(GRID_DIR) \
	  --inversion $(GRID_DIR)/inversion --out $(GRID_DIR)/datasheets/$(c) && ) true || exit 1; \
	[ $$rc -eq 0 ] || { echo "datasheets: written without the inversion rows that disagree; the inversion gate missed ($(INVERSION_REPORT))" >&2; exit 3; }
comma := ,
space := $(subst ,, )
