# OpenSTA on our Liberty against direct transistor-level runs (issue 5, part 2).
#
#   make direct CORNER=name    Liberty of the corner (make lib), then
#                              `joulescale direct` at DIRECT_POINTS drawn off-grid
#                              points per arc and input edge, the four fixed ones at
#                              the middle of the table's corner cells, and
#                              DIRECT_CHAIN_POINTS chain points
#                              -> $(RESULTS)/name/direct-agreement.md
#   make validate-direct       the same at every corner in corners/ (issue 11;
#                              DIRECT_CORNERS=... for a subset), one row per
#                              corner x arc -> reports/direct-agreement.md
#
# Exit status 3 when a gate misses (a point's delay or transition past
# max(5 %, 2 ps) of the direct run, the chain past 10 %), a point failed, a
# chain edge could not be compared or a corner had no judged point; the
# report is written either way.  A cell or arc that
# reports/unmet.md's Left out table ($(LEFT_OUT_LIST), the list the Liberty
# was written from, mk/liberty.mk) leaves out of the Liberty is not checked
# (the report names it).  One ngspice process per direct point, DIRECT_JOBS
# at a time.

# 6 drawn and 4 fixed: 10 per arc and input edge.
DIRECT_POINTS ?= 6
DIRECT_CHAIN_POINTS ?= 4
DIRECT_JOBS ?= 4
# Every corner in corners/ but ls-two-supplies: that one sweeps VPWR and the
# level shifters' own input rail for lpflow_lsbuf_* (issue 16; several
# points per session, no lab cell has the rail), and `joulescale direct`
# takes one (VDD, T) per corner.  The level shifters are checked by their own
# test and reports/level-shifter.md.
DIRECT_SWEEP_CORNERS ?= ls-two-supplies
DIRECT_CORNERS ?= $(filter-out $(DIRECT_SWEEP_CORNERS),$(basename $(notdir $(wildcard corners/*.corner))))
DIRECT_REPORT ?= reports/direct-agreement.md
# Every point's table (thousands over all corners) beside the results, not in the committed report.
DIRECT_POINTS_REPORT ?= $(RESULTS)/direct-agreement-points.md

.PHONY: direct validate-direct
direct: lib
	$(JS) direct --corner corners/$(CORNER).corner --lib $(RESULTS)/$(CORNER) \
	  --points $(DIRECT_POINTS) --chain-points $(DIRECT_CHAIN_POINTS) --jobs $(DIRECT_JOBS) \
	  --cache $(CACHE) --left-out $(LEFT_OUT_LIST) --report $(RESULTS)/$(CORNER)/direct-agreement.md

# A corner or cell that the list leaves out whole gets no Liberty (mk/liberty.mk),
# so it is not characterised for this check either; `joulescale direct` names it.
validate-direct: build
	@for c in $(DIRECT_CORNERS); do \
	  if grep -q "^| \`liberty $$c\` |" $(LEFT_OUT_LIST); then \
	    echo "validate-direct: $$c is left out whole ($(LEFT_OUT_LIST)): no library made"; continue; fi; \
	  cells=""; for x in $(CELLS); do grep -q "^| \`liberty $$c $$x\` |" $(LEFT_OUT_LIST) || cells="$$cells $$x"; done; \
	  [ -n "$$cells" ] || { echo "validate-direct: every cell at $$c is left out: no library made"; continue; }; \
	  $(MAKE) --no-print-directory lib CORNER=$$c CELLS="$$cells" || exit 1; done
	$(JS) direct $(foreach c,$(DIRECT_CORNERS),--corner corners/$(c).corner --lib $(RESULTS)/$(c)) \
	  --points $(DIRECT_POINTS) --chain-points $(DIRECT_CHAIN_POINTS) --jobs $(DIRECT_JOBS) \
	  --cache $(CACHE) --left-out $(LEFT_OUT_LIST) --report $(DIRECT_REPORT) --points-report $(DIRECT_POINTS_REPORT)
