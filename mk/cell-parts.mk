# Issue 18: how many sessions each heavy cell's grid is split into (the rules
# are in mk/parts.mk).  Read before mk/liberty.mk, whose whole-session
# constraints rule leaves the split latches to mk/parts.mk.
#
# PARTS_<cell>: timing sessions, by slew rows; CONSTRAINT_PARTS_<cell>: the
# latch's constraint sessions, by rows of the enable's transition axis (3 in
# the kit's grid).  The counts follow each cell's measured CPU cost at 13x13
# (reports/performance.md).  PARTS_ALL=1: one session per cell, as before.

PARTS_lpflow_inputisolatch_1 ?= 7
PARTS_lpflow_isobufsrc_4 ?= 6
PARTS_lpflow_clkbufkapwr_8 ?= 3
PARTS_lpflow_inputiso0p_1 ?= 3
PARTS_lpflow_inputiso1n_1 ?= 3
CONSTRAINT_PARTS_lpflow_inputisolatch_1 ?= 3
PARTS_ALL ?=

parts_of = $(or $(PARTS_ALL),$(PARTS_$(1)),1)
constraint_parts_of = $(or $(PARTS_ALL),$(CONSTRAINT_PARTS_$(1)),1)
PART_PREFIX = $(RESULTS)/$(CORNER)/sky130_fd_sc_hd__
SPLIT_CONSTRAINT_CELLS = $(foreach c,$(filter lpflow_inputisolatch_%,$(CELLS)),$(if $(filter-out 1,$(call constraint_parts_of,$(c))),$(c)))
SPLIT_CONSTRAINTS = $(foreach c,$(SPLIT_CONSTRAINT_CELLS),$(PART_PREFIX)$(c).constraints.csv)
