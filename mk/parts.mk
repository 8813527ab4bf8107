# Issue 18: a cell's session split by slew rows, so that a corner's few cells
# keep every core busy.  Included by the Makefile.
#
# PARTS_<cell> = N > 1: N sessions `joulescale characterise --part K/N`, each
# loading the models once and writing NAME.part-K-of-N.csv (slew rows K, K+N,
# ...; each row starts its window afresh, so the numbers are those of one
# session), joined by `joulescale join` into NAME.csv.  They share make's
# jobserver with every other cell, so JOBS bounds ngspice overall.  Leakage
# is measured once per (VDD, T), by the part holding the slowest slew row.
# The counts are in mk/cell-parts.mk.  A latch's constraints split the same way
# (`constraints --part K/N`, rows of the enable's transition axis; each point's
# bisection starts afresh).

define PART_RULES
$(PART_PREFIX)$(1).csv: $(foreach k,$(shell seq 1 $(2)),$(PART_PREFIX)$(1).part-$(k)-of-$(2).csv) $(JS)
	@$(JS) join --out $$@ $$(filter %.csv,$$^)

$(PART_PREFIX)$(1).part-%-of-$(2).csv: $(CORNER_FILE) $(JS)
	@mkdir -p $$(@D)
	@$(JS) characterise --cell $(1) --corner $$< --out $$(@D) --cache $(CACHE) --part $$*/$(2)

.SECONDARY: $(foreach k,$(shell seq 1 $(2)),$(PART_PREFIX)$(1).part-$(k)-of-$(2).csv)
endef

$(foreach c,$(CELLS),$(if $(filter-out 1,$(call parts_of,$(c))),$(eval $(call PART_RULES,$(c),$(call parts_of,$(c))))))

define CONSTRAINT_PART_RULES
$(PART_PREFIX)$(1).constraints.csv: $(foreach k,$(shell seq 1 $(2)),$(PART_PREFIX)$(1).constraints.part-$(k)-of-$(2).csv) $(JS)
	@$(JS) join --out $$@ $$(filter %.csv,$$^)

$(PART_PREFIX)$(1).constraints.part-%-of-$(2).csv: $(LIB_CORNER_FILE) $(LIB_KIT) $(JS)
	@mkdir -p $$(@D)
	@$(JS) constraints --cell $(1) --corner $(LIB_CORNER_FILE) --out $$(@D) --cache $(CACHE) --part $$*/$(2)

.SECONDARY: $(foreach k,$(shell seq 1 $(2)),$(PART_PREFIX)$(1).constraints.part-$(k)-of-$(2).csv)
endef

$(foreach c,$(SPLIT_CONSTRAINT_CELLS),$(eval $(call CONSTRAINT_PART_RULES,$(c),$(call constraint_parts_of,$(c)))))

# make -j starts goals in order: the heaviest sessions first (the latch's
# constraint bisections beside its timing parts), so no long job starts last.
PARTS_ORDER ?= lpflow_inputisolatch_1 lpflow_isobufsrc_4 lpflow_clkbufkapwr_8 lpflow_inputiso0p_1 lpflow_inputiso1n_1
PARTS_FIRST = $(foreach c,$(filter $(CELLS),$(PARTS_ORDER)),\
  $(if $(filter $(c),$(SPLIT_CONSTRAINT_CELLS)),\
    $(foreach k,$(shell seq 1 $(call constraint_parts_of,$(c))),$(PART_PREFIX)$(c).constraints.part-$(k)-of-$(call constraint_parts_of,$(c)).csv),\
    $(filter $(PART_PREFIX)$(c).constraints.csv,$(LATCH_CONSTRAINTS))) \
  $(if $(filter-out 1,$(call parts_of,$(c))),$(foreach k,$(shell seq 1 $(call parts_of,$(c))),$(PART_PREFIX)$(c).part-$(k)-of-$(call parts_of,$(c)).csv)))
