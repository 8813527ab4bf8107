# Issue 17: the flow on layout-extracted netlists.  Included by the Makefile.
#
#   make kit-agreement NETLIST=extracted JOBS=4 CACHE=/tmp/js-kit-cache
#       characterises CELLS at the 16 kit corners from netlists that Magic
#       extracts from the kit's layouts (checked by Netgen LVS against the kit
#       netlist, src/extract/LayoutExtractor), compares them with the kit's
#       tables and writes the "Extracted netlists" section of
#       reports/kit-agreement.md and reports/kit-errors-extracted.png (beside
#       the plain histogram, from $(PLAIN_ERRORS)).
#   make extract NETLIST=extracted   only the netlists, into $(RESULTS)/netlists
#
# With NETLIST=extracted the Makefile sends results to $(RESULTS)/extracted and
# reads each corner from $(RESULTS)/corners/<corner>.corner: the named corner
# plus `netlist = extracted`, written here.  Nothing extracted is committed.
# NETLIST=extracted-rc: the same with Magic's extresist resistances (results in
# $(RESULTS)/extracted-rc; reports/extraction.md compares the two at tt).

ifneq ($(filter extracted extracted-rc,$(NETLIST)),)

EXTRACTED_FIGURE ?= reports/kit-errors-extracted.png
# The plain run's per-point errors, for the histogram beside them.
PLAIN_ERRORS ?= $(patsubst %/extracted,%,$(RESULTS))/validate/kit-errors.csv
# Issue 17's gate for extracted netlists: median |delay error| <= 10 % per corner and overall,
# over what is written (a corner left out is named `liberty CORNER@extracted` in reports/unmet.md).
# kit-compare reads the corners from $(CORNER_DIR), whose files carry `netlist = $(NETLIST)`.
EXTRACTED_LIMIT ?= 0.10

.PHONY: extract

extract: build
	@for c in $(CELLS); do $(JS) extract --cell $$c --out $(RESULTS)/netlists/$$c \
	    --resistance $(if $(filter extracted-rc,$(NETLIST)),on,off) || exit 1; done

# extracted-rc: the comparison's CSVs and summary line only (no report section).
kit-agreement: $(if $(filter extracted,$(NETLIST)),plot-tool) kit-csvs $(KIT_CORNERS:%=$(CORNER_DIR)/%.corner)
	@mkdir -p $(VALIDATE_OUT)
ifeq ($(NETLIST),extracted)
	@rc=0; $(JS) kit-compare --results $(RESULTS) --corner-dir $(CORNER_DIR) --left-out $(LEFT_OUT_LIST) \
	    --out $(VALIDATE_OUT) --report $(KIT_REPORT) \
	    --section extracted --limit $(EXTRACTED_LIMIT) --figure $(EXTRACTED_FIGURE) \
	    --corners "$(KIT_CORNERS)" --cells "$(CELLS)" || rc=$$?; \
	python3 scripts/plot.py kit-errors-pair $(PLAIN_ERRORS) $(VALIDATE_OUT)/kit-errors.csv \
	    $(EXTRACTED_FIGURE) || rc=1; \
	exit $$rc
else
	$(JS) kit-compare --results $(RESULTS) --corner-dir $(CORNER_DIR) --left-out $(LEFT_OUT_LIST) --out $(VALIDATE_OUT) \
	    --section extracted --limit $(EXTRACTED_LIMIT) \
	    --corners "$(KIT_CORNERS)" --cells "$(CELLS)"
endif

endif
