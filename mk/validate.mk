# Issue 5: validation.  Included by the Makefile.
#
#   make kit-agreement   characterise CELLS at the kit's 16 PVT corners, compare
#                        every cell/arc/table point with the kit's shipped table,
#                        write $(VALIDATE_OUT)/kit-errors.csv, kit-summary.csv,
#                        reports/kit-errors.png and reports/kit-agreement.md
#   make validate        kit-agreement and direct (mk/direct.mk)
#
# The kit's tables are read only as the reference we measure our error
# against; every value compared is ours, from ngspice.  Example:
#   make kit-agreement JOBS=4 CACHE=/tmp/js-kit-cache

# The corners whose kit_corner is themselves: the 16 points the kit ships.
KIT_CORNERS ?= ff_100C_1v65 ff_100C_1v95 ff_n40C_1v56 ff_n40C_1v65 ff_n40C_1v76 ff_n40C_1v95 \
               ss_100C_1v40 ss_100C_1v60 ss_n40C_1v28 ss_n40C_1v35 ss_n40C_1v40 ss_n40C_1v44 \
               ss_n40C_1v60 ss_n40C_1v76 tt_025C_1v80 tt_100C_1v80
VALIDATE_OUT ?= $(RESULTS)/validate
KIT_REPORT ?= reports/kit-agreement.md
KIT_FIGURE ?= reports/kit-errors.png

.PHONY: validate kit-agreement kit-csvs $(addprefix kit-csv-,$(KIT_CORNERS))

validate: kit-agreement direct

# One sub-make per corner (the csv pattern rule is bound to CORNER when the
# Makefile is read); they share the jobserver, so JOBS bounds ngspice overall.
# -k: a corner with failed points still leaves its CSV (status per row), and
# the comparison below names those points; it never fills them in.
kit-csvs: build
	-@$(MAKE) --no-print-directory -k -j $(JOBS) $(addprefix kit-csv-,$(KIT_CORNERS))

# Static pattern: phony targets skip implicit-rule search.
$(addprefix kit-csv-,$(KIT_CORNERS)): kit-csv-%:
	+@$(MAKE) --no-print-directory CORNER=$* $(foreach c,$(CELLS),$(RESULTS)/$*/sky130_fd_sc_hd__$(c).csv)

kit-agreement: kit-csvs
	@mkdir -p $(VALIDATE_OUT)
	$(JS) kit-compare --results $(RESULTS) --out $(VALIDATE_OUT) --report $(KIT_REPORT) \
	    --figure $(KIT_FIGURE) --corners "$(KIT_CORNERS)" --cells "$(CELLS)"
	python3 scripts/plot.py kit-errors $(VALIDATE_OUT)/kit-errors.csv $(KIT_FIGURE)
