# Index grids chosen from measured interpolation error (issue 11).
#
#   make choose-grid CORNER=name     measure CHOOSE_CELLS on a dense grid at the corner and
#                                    write corners/name.axes (the corner file names it:
#                                    `axes = name.axes`); far from the kit, the span probe first
#   make grid-report                 reports/grid-choice.md from every corner's axes file
#
# The CSVs and Liberty files of a corner depend on its axes file: a new choice
# remeasures the cells on their chosen axes.

CHOOSE_CELLS ?= $(CELLS)
CHOOSE_PARTS ?= 3
AXES_FILE = $(wildcard corners/$(CORNER).axes)

.PHONY: choose-grid grid-report
choose-grid: build
	$(JS) choose-grid --corner corners/$(CORNER).corner --cells $(subst $(space),$(comma),$(strip $(CHOOSE_CELLS))) \
	  --out corners/$(CORNER).axes --cache $(CACHE) --jobs $(JOBS) --parts $(CHOOSE_PARTS)

grid-report: build
	$(JS) grid-report --report reports/grid-choice.md $(wildcard corners/*.corner)

ifneq ($(AXES_FILE),)
$(foreach c,$(CELLS),$(RESULTS)/$(CORNER)/sky130_fd_sc_hd__$(c).csv $(RESULTS)/$(CORNER)/sky130_fd_sc_hd__$(c).lib): $(AXES_FILE)
$(RESULTS)/$(CORNER)/joulescale_$(CORNER).lib: $(AXES_FILE)
endif
