# Issue 18: a cell's session split by slew rows, so that a corner's few cells
# keep every core busy.  Included by the Makefile.
#
# PARTS_<cell> = N > 1: N sessions `joulescale characterise --part K/N`, each
# loading the models once and writing NAME.part-K-of-N.csv (slew rows K, K+N,
# ...; each row starts its window afresh, so the numbers are those of one
# session), joined by `joulescale join` into NAME.csv.  They share make's
# jobserver with every other cell, so JOBS bounds ngspice overall.  Leakage
# is measured once per (VDD, T), by the part holding the slowest slew row.
# The counts follow each cell's measured CPU cost at 13x13 (reports/performance.md);
# PARTS_ALL=1 turns the split off (one session per cell, as before).

PARTS_lpflow_inputisolatch_1 ?= 7
PARTS_lpflow_isobufsrc_4 ?= 6
PARTS_lpflow_clkbufkapwr_8 ?= 3
PARTS_lpflow_inputiso0p_1 ?= 3
PARTS_lpflow_inputiso1n_1 ?= 3
PARTS_ALL ?=

parts_of = $(or $(PARTS_ALL),$(PARTS_$(1)),1)
PART_PREFIX = $(RESULTS)/$(CORNER)/sky130_fd_sc_hd__

define PART_RULES
$(PART_PREFIX)$(1).csv: $(foreach k,$(shell seq 1 $(2)),$(PART_PREFIX)$(1).part-$(k)-of-$(2).csv) $(JS)
	@$(JS) join --out $$@ $$(filter %.csv,$$^)

$(PART_PREFIX)$(1).part-%-of-$(2).csv: corners/$(CORNER).corner $(JS)
	@mkdir -p $$(@D)
	@$(JS) characterise --cell $(1) --corner $$< --out $$(@D) --cache $(CACHE) --part $$*/$(2)

.SECONDARY: $(foreach k,$(shell seq 1 $(2)),$(PART_PREFIX)$(1).part-$(k)-of-$(2).csv)
endef

$(foreach c,$(CELLS),$(if $(filter-out 1,$(call parts_of,$(c))),$(eval $(call PART_RULES,$(c),$(call parts_of,$(c))))))

# make -j starts goals in order: the heaviest sessions first (the latch's
# constraint bisections beside its timing parts), so no long job starts last.
PARTS_ORDER ?= lpflow_inputisolatch_1 lpflow_isobufsrc_4 lpflow_clkbufkapwr_8 lpflow_inputiso0p_1 lpflow_inputiso1n_1
PARTS_FIRST = $(foreach c,$(filter $(CELLS),$(PARTS_ORDER)),\
  $(filter $(PART_PREFIX)$(c).constraints.csv,$(LATCH_CONSTRAINTS)) \
  $(if $(filter-out 1,$(call parts_of,$(c))),$(foreach k,$(shell seq 1 $(call parts_of,$(c))),$(PART_PREFIX)$(c).part-$(k)-of-$(call parts_of,$(c)).csv)))
