# Liberty per cell and corner, then one merged library per corner.
#
#   make lib CORNER=name        results/name/sky130_fd_sc_hd__<cell>.lib for
#                               each of CELLS, and results/name/joulescale_name.lib
#   make lib GRID=g POINT=tag   one point of a V/T grid (mk/grid.mk)
#   make lib-check CORNER=name  OpenSTA (zero warnings) and Yosys read them
#
# Each .lib depends on its CSV, the corner file, the kit Liberty named by the
# corner's kit_corner, the binary and reports/unmet.md, so make rebuilds only
# what changed.  What missed an accuracy gate is not written: the liberty
# command writes no file for a cell that unmet.md's "Left out" table names at
# this corner (and no timing group for a left-out arc), and merge passes over it.
# A latch's .lib also depends on its constraints CSV (setup/hold/min_pulse_width,
# `joulescale constraints`), passed to `joulescale liberty --constraints`.

LIB_CORNER_FILE = corners/$(CORNER).corner
# kit_corner of the corner file; empty (no kit prerequisite) if the file is missing.
LIB_KIT_CORNER := $(if $(wildcard $(LIB_CORNER_FILE)),$(strip $(shell sed -n 's/^[[:space:]]*kit_corner[[:space:]]*=[[:space:]]*\([^[:space:]#]*\).*/\1/p' $(LIB_CORNER_FILE))))
# A prerequisite only where it exists: without the kit the first recipe that
# runs (characterise) says JS-901 itself.
LIB_KIT = $(if $(LIB_KIT_CORNER),$(wildcard $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(LIB_KIT_CORNER).lib))
CELL_LIBS = $(foreach c,$(CELLS),$(RESULTS)/$(CORNER)/sky130_fd_sc_hd__$(c).lib)
LEFT_OUT_LIST = reports/unmet.md
MERGED_LIB = $(RESULTS)/$(CORNER)/joulescale_$(CORNER).lib
# The cell set the merged library was made from.  Rewritten only when CELLS
# changes, so the merged library is rebuilt then (never "up to date" with
# another set of cells).
CELLS_STAMP = $(RESULTS)/$(CORNER)/cells.stamp
CELLS_STAMP_TEXT = $(sort $(CELLS))
$(shell mkdir -p $(RESULTS)/$(CORNER) && { [ "$$(cat $(CELLS_STAMP) 2>/dev/null)" = "$(CELLS_STAMP_TEXT)" ] || echo "$(CELLS_STAMP_TEXT)" > $(CELLS_STAMP); })

.PHONY: lib lib-check
lib: build
	$(MAKE) --no-print-directory $(if $(GRID),grid-lib-point,-j $(JOBS) $(PARTS_FIRST) $(MERGED_LIB))

$(RESULTS)/$(CORNER)/sky130_fd_sc_hd__%.lib: $(RESULTS)/$(CORNER)/sky130_fd_sc_hd__%.csv $(LIB_CORNER_FILE) $(LIB_KIT) $(JS) \
    $(LEFT_OUT_LIST)
	@$(JS) liberty --cell $* --corner $(LIB_CORNER_FILE) --csv $< --left-out $(LEFT_OUT_LIST) --out $@

$(MERGED_LIB): $(CELL_LIBS) $(CELLS_STAMP) $(LIB_CORNER_FILE) $(LIB_KIT) $(JS) $(LEFT_OUT_LIST)
	@$(JS) merge --corner $(LIB_CORNER_FILE) --left-out $(LEFT_OUT_LIST) --out $@ $(CELL_LIBS)

# The latch cells among CELLS: their constraints CSV and a .lib rule of their own
# (a static pattern rule wins over the general pattern rule above).
LATCH_CELLS = $(filter lpflow_inputisolatch_%,$(CELLS))
LATCH_CONSTRAINTS = $(foreach c,$(LATCH_CELLS),$(RESULTS)/$(CORNER)/sky130_fd_sc_hd__$(c).constraints.csv)
LATCH_LIBS = $(foreach c,$(LATCH_CELLS),$(RESULTS)/$(CORNER)/sky130_fd_sc_hd__$(c).lib)

# (A latch split into parts, mk/cell-parts.mk, is made by mk/parts.mk.)
$(filter-out $(SPLIT_CONSTRAINTS),$(LATCH_CONSTRAINTS)): $(RESULTS)/$(CORNER)/sky130_fd_sc_hd__%.constraints.csv: $(LIB_CORNER_FILE) $(LIB_KIT) $(JS)
	@mkdir -p $(@D)
	@$(JS) constraints --cell $* --corner $(LIB_CORNER_FILE) --out $(@D) --cache $(CACHE)

$(LATCH_LIBS): $(RESULTS)/$(CORNER)/sky130_fd_sc_hd__%.lib: $(RESULTS)/$(CORNER)/sky130_fd_sc_hd__%.csv \
    $(RESULTS)/$(CORNER)/sky130_fd_sc_hd__%.constraints.csv $(LIB_CORNER_FILE) $(LIB_KIT) $(JS) $(LEFT_OUT_LIST)
	@$(JS) liberty --cell $* --corner $(LIB_CORNER_FILE) --csv $< --constraints $(word 2,$^) \
	  --left-out $(LEFT_OUT_LIST) --out $@

# Yosys maps a small design onto the library when it holds a logic gate
# (nand2_1) besides the power-intent cells; the lpflow family alone gives abc
# only a buffer and an inverter, so there Yosys reads it (tcl/yosys_read.tcl).
YOSYS_CHECK = $(if $(filter nand2_1,$(CELLS)),yosys_map,yosys_read)
# A per-cell file that is missing here is a left-out cell's: merge (above)
# refused every other missing file.
WRITTEN_LIBS = $$(for f in $(1); do [ -f $$f ] && echo $$f; done)
lib-check: lib
	JS_LIBERTY_FILES="$(call WRITTEN_LIBS,$(CELL_LIBS)) $(MERGED_LIB)" sta -no_init -no_splash -exit tcl/read_liberty.tcl
	JS_LIBERTY=$(MERGED_LIB) yosys -q -c tcl/$(YOSYS_CHECK).tcl
	for l in $(call WRITTEN_LIBS,$(LATCH_LIBS)); do JS_LIBERTY=$$l sta -no_init -no_splash -exit tcl/latch_checks.tcl || exit 1; done

# The CSVs are made by a pattern rule on the way to the .lib: keep them.
.SECONDARY: $(foreach c,$(CELLS),$(RESULTS)/$(CORNER)/sky130_fd_sc_hd__$(c).csv) $(LATCH_CONSTRAINTS)
