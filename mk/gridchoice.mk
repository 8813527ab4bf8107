# Index grids chosen from measured interpolation error (issue 11).
#
#   make choose-grid CORNER=name     measure CHOOSE_CELLS on a dense grid at the corner and
#                                    write corners/name.axes (the corner file names it:
#                                    `axes = name.axes`); far from the kit, the span probe first
#   make choose-grid CORNER=name CHOOSE_ARGS=--all-candidates
#                                    keep the corner's 13-point grid (the kit's points with one
#                                    between each pair) and only measure its held-back points
#   make grid-report                 reports/grid-choice.md from every corner's axes file: the
#                                    gate between index points over CELLS at every corner
#
# The CSVs and Liberty files of a corner depend on its axes file: a new choice
# remeasures the cells on their chosen axes.

CHOOSE_CELLS ?= $(CELLS)
CHOOSE_PARTS ?= 3
CHOOSE_ARGS ?=
AXES_FILE = $(wildcard corners/$(CORNER).axes)

.PHONY: choose-grid grid-report
choose-grid: build
	$(JS) choose-grid --corner corners/$(CORNER).corner --cells $(subst $(space),$(comma),$(strip $(CHOOSE_CELLS))) \
	  --out corners/$(CORNER).axes --cache $(CACHE) --jobs $(JOBS) --parts $(CHOOSE_PARTS) $(CHOOSE_ARGS)

grid-report: build
	$(JS) grid-report --report reports/grid-choice.md --cells $(subst $(space),$(comma),$(strip $(CELLS))) \
	  --left-out $(LEFT_OUT_LIST) $(wildcard corners/*.corner)

ifneq ($(AXES_FILE),)
$(foreach c,$(CELLS),$(RESULTS)/$(CORNER)/sky130_fd_sc_hd__$(c).csv $(RESULTS)/$(CORNER)/sky130_fd_sc_hd__$(c).lib): $(AXES_FILE)
$(RESULTS)/$(CORNER)/joulescale_$(CORNER).lib: $(AXES_FILE)
endif
