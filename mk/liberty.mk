# Liberty per cell and corner, then one merged library per corner.
#
#   make lib CORNER=name        results/name/sky130_fd_sc_hd__<cell>.lib for
#                               each of CELLS, and results/name/joulescale_name.lib
#   make lib-check CORNER=name  OpenSTA (zero warnings) and Yosys read them
#
# Each .lib depends on its CSV, the corner file, the kit Liberty named by the
# corner's kit_corner and the binary, so make rebuilds only what changed.

PDK_ROOT ?= /opt/pdk
LIB_CORNER_FILE = corners/$(CORNER).corner
# kit_corner of the corner file; empty (no kit prerequisite) if the file is missing.
LIB_KIT_CORNER := $(if $(wildcard $(LIB_CORNER_FILE)),$(strip $(shell sed -n 's/^[[:space:]]*kit_corner[[:space:]]*=[[:space:]]*\([^[:space:]#]*\).*/\1/p' $(LIB_CORNER_FILE))))
LIB_KIT = $(if $(LIB_KIT_CORNER),$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(LIB_KIT_CORNER).lib)
CELL_LIBS = $(foreach c,$(CELLS),$(RESULTS)/$(CORNER)/sky130_fd_sc_hd__$(c).lib)
MERGED_LIB = $(RESULTS)/$(CORNER)/joulescale_$(CORNER).lib

.PHONY: lib lib-check
lib: build
	$(MAKE) --no-print-directory -j $(JOBS) $(MERGED_LIB)

$(RESULTS)/$(CORNER)/sky130_fd_sc_hd__%.lib: $(RESULTS)/$(CORNER)/sky130_fd_sc_hd__%.csv $(LIB_CORNER_FILE) $(LIB_KIT) $(JS)
	@$(JS) liberty --cell $* --corner $(LIB_CORNER_FILE) --csv $< --out $@ --cache $(CACHE)

$(MERGED_LIB): $(CELL_LIBS) $(LIB_CORNER_FILE) $(LIB_KIT) $(JS)
	@$(JS) merge --corner $(LIB_CORNER_FILE) --out $@ $(CELL_LIBS)

lib-check: lib
	JS_LIBERTY_FILES="$(CELL_LIBS) $(MERGED_LIB)" sta -no_init -no_splash -exit tcl/read_liberty.tcl
	JS_LIBERTY=$(MERGED_LIB) yosys -q -c tcl/yosys_map.tcl

# The CSVs are made by a pattern rule on the way to the .lib: keep them.
.SECONDARY: $(foreach c,$(CELLS),$(RESULTS)/$(CORNER)/sky130_fd_sc_hd__$(c).csv)
