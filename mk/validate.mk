# Issue 5: validation.  Included by the Makefile.
#
#   make kit-agreement   characterise CELLS at the kit's 16 PVT corners, compare
#                        every cell/arc/table point with the kit's shipped table,
#                        write $(VALIDATE_OUT)/kit-errors.csv, kit-summary.csv,
#                        reports/kit-errors.png and reports/kit-agreement.md;
#                        fails (exit 3) when a gate misses: median |delay
#                        error| per kit corner or over all, over what is
#                        written (reports/unmet.md's Left out table)
#   make validate        kit-agreement and validate-direct (mk/direct.mk)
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

validate: kit-agreement validate-direct

# One sub-make per corner (the csv pattern rule is bound to CORNER when the
# Makefile is read); they share the jobserver, so JOBS bounds ngspice overall.
# -k: a corner with failed points still leaves its CSV (status per row), and
# the comparison below names those points; it never fills them in.  The
# sub-make's own failure is not fatal here because kit-compare fails (exit 3)
# on every failed point and missing CSV: a check that cannot run fails there.
kit-csvs: build
	-@$(MAKE) --no-print-directory -k -j $(JOBS) $(addprefix kit-csv-,$(KIT_CORNERS))

# Static pattern: phony targets skip implicit-rule search.
$(addprefix kit-csv-,$(KIT_CORNERS)): kit-csv-%:
	+@$(MAKE) --no-print-directory CORNER=$* $(foreach c,$(CELLS),$(RESULTS)/$*/sky130_fd_sc_hd__$(c).csv)

# NETLIST=extracted has its own kit-agreement (mk/extracted.mk).
ifeq ($(filter extracted extracted-rc,$(NETLIST)),)
kit-agreement: plot-tool kit-csvs $(KIT_CORNERS:%=$(CORNER_DIR)/%.corner)
	@mkdir -p $(VALIDATE_OUT)
	@rc=0; $(JS) kit-compare --results $(RESULTS) --corner-dir $(CORNER_DIR) --left-out $(LEFT_OUT_LIST) \
	    --out $(VALIDATE_OUT) --report $(KIT_REPORT) \
	    --figure $(KIT_FIGURE) --corners "$(KIT_CORNERS)" --cells "$(CELLS)" || rc=$$?; \
	python3 scripts/plot.py kit-errors $(VALIDATE_OUT)/kit-errors.csv $(KIT_FIGURE) || rc=1; \
	exit $$rc
endif
