# Issue 16: the whole lpflow family.  Included by the Makefile.
#
#   make lib CELLS=lpflow        the 34 cells of cells/lpflow.cells (any
#                                CELLS=NAME with a cells/NAME.cells file is a
#                                cell set; a list of cell names works as before)
#   make kit-agreement-family CELLS=lpflow JOBS=3   (below)
#   make ls-minimum              reports/level-shifter.md: the lowest input rail
#                                at which each level shifter switches, per temperature
#
# The kit's plain netlist of lpflow_lsbuf_lh_isowell_4 leaves the net a_424_82#
# (the source of its output and input pull-downs) unconnected to VGND, so the
# cell cannot pull its output low.  Magic's extraction of the kit's layout
# shows that net is VGND (Netgen LVS: 12 nets against the layout's 11).  That
# cell is characterised from a copy of its subckt with the net joined to VGND,
# written below under $(RESULTS)/netlists (never committed); every other cell
# from the kit's file as it is.

ifneq ($(wildcard cells/$(strip $(CELLS)).cells),)
override CELLS := $(shell sed 's/\#.*//' cells/$(strip $(CELLS)).cells)
endif

PDK_ROOT ?= /opt/pdk
FAMILY_KIT_NETLIST = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
LS4_CELL = lpflow_lsbuf_lh_isowell_4
LS4_NETLIST = $(RESULTS)/netlists/$(LS4_CELL)_vgnd_joined.spice

$(LS4_NETLIST): $(FAMILY_KIT_NETLIST)
	@mkdir -p $(@D)
	awk '/^\.subckt sky130_fd_sc_hd__$(LS4_CELL) /{on=1} \
	     on {n += gsub(/a_424_82#/, "VGND"); print} on && /^\.ends/ {exit} \
	     END {if (n == 0) exit 1}' $< > $@.tmp && mv $@.tmp $@

# Its CSV from the joined copy (an explicit rule wins over the pattern rule).
ifeq ($(filter extracted extracted-rc,$(NETLIST)),)
$(RESULTS)/$(CORNER)/sky130_fd_sc_hd__$(LS4_CELL).csv: $(CORNER_FILE) $(JS) $(LS4_NETLIST)
	@mkdir -p $(@D)
	@$(JS) characterise --cell $(LS4_CELL) --corner $< --netlist $(LS4_NETLIST) --out $(@D) --cache $(CACHE)
endif

LS_CELLS = lpflow_lsbuf_lh_isowell_tap_1 lpflow_lsbuf_lh_isowell_tap_2 lpflow_lsbuf_lh_isowell_tap_4 \
           lpflow_lsbuf_lh_hl_isowell_tap_1 lpflow_lsbuf_lh_hl_isowell_tap_2 lpflow_lsbuf_lh_hl_isowell_tap_4
LS_TEMPS ?= -40,25,100,125
LS_VPWR ?= 1.8

.PHONY: ls-minimum
ls-minimum: build $(LS4_NETLIST)
	$(JS) ls-minimum --cell $(LS4_CELL) --netlist $(LS4_NETLIST) $(foreach c,$(LS_CELLS),--cell $(c)) \
	  --vpwr $(LS_VPWR) --temps $(LS_TEMPS) --cache $(CACHE) --report reports/level-shifter.md

# The arcs found from the transistors against the kit's arc list, every cell
# of CELLS (lsbuf_lh_isowell_4 from its joined copy).
.PHONY: arcs-family
arcs-family: build $(LS4_NETLIST)
	@mkdir -p $(RESULTS)/arcs
	@for c in $(CELLS); do echo "== $$c"; \
	  $(JS) arcs --cell $$c --cache $(CACHE) -q $(if $(LS4_NETLIST),$$( [ $$c = $(LS4_CELL) ] && echo --netlist $(LS4_NETLIST))) || exit 1; \
	done > $(RESULTS)/arcs/family.txt
	python3 scripts/arcs_vs_kit.py $(RESULTS)/arcs/family.txt \
	  $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# Kit agreement over a cell set (issue 16), in a report of its own so the
# 7-cell reports/kit-agreement.md stays as its own run wrote it:
#   make kit-agreement-family CELLS=lpflow JOBS=3
# Characterises CELLS at FAMILY_KIT_CORNERS (default: the 16 kit points),
# compares with kit-compare into $(FAMILY_OUT), draws the histogram and
# writes reports/kit-agreement-family.md (per-cell medians, coverage).
# The gates fail the target: kit-compare's median per kit corner (exit 3, also
# for a missing CSV or a failed point: a check that cannot run fails) and
# kit-cells' per cell.  Only kit-compare's exit 5, its rise/fall balance
# check alone (bounds fixed on the 7 lab cells), is reported and not fatal
# here.  Both reports are written before the target fails.
# lab-nominal is the kit point tt_025C_1v80 (same process, VDD and
# temperature; its 13x13 grid holds the kit's 7x7 points, which are the ones
# compared), and the family's lab run is needed anyway: it stands for it.
FAMILY_KIT_CORNERS ?= lab-nominal $(filter-out tt_025C_1v80,$(KIT_CORNERS))
FAMILY_OUT ?= $(RESULTS)/validate-family
FAMILY_REPORT ?= reports/kit-agreement-family.md
FAMILY_FIGURE ?= reports/kit-errors-family.png

.PHONY: kit-agreement-family
# kit-csvs' own failures are not fatal here: a CSV with failed rows or a
# missing one fails kit-compare below, which names them.
kit-agreement-family: plot-tool $(FAMILY_KIT_CORNERS:%=$(CORNER_DIR)/%.corner)
	-@$(MAKE) --no-print-directory kit-csvs KIT_CORNERS="$(FAMILY_KIT_CORNERS)"
	@mkdir -p $(FAMILY_OUT)
	@rc=0; $(JS) kit-compare --results $(RESULTS) --corner-dir $(CORNER_DIR) --left-out $(LEFT_OUT_LIST) --out $(FAMILY_OUT) \
	    --corners "$(FAMILY_KIT_CORNERS)" --cells "$(CELLS)" || rc=$$?; \
	if [ $$rc -eq 5 ]; then echo "kit-agreement-family: kit-compare's rise/fall balance check (bounds of the 7 lab cells) flags a family arc; not fatal here" >&2; rc=0; fi; \
	python3 scripts/plot.py kit-errors $(FAMILY_OUT)/kit-errors.csv $(FAMILY_FIGURE) || rc=1; \
	$(JS) kit-cells --errors $(FAMILY_OUT)/kit-errors.csv --report $(FAMILY_REPORT) --cells "$(CELLS)" \
	  --corners "$(FAMILY_KIT_CORNERS)" --corner-dir $(CORNER_DIR) --left-out $(LEFT_OUT_LIST) || rc=1; \
	exit $$rc
