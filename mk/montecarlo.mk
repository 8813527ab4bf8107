# Issue 15: Monte Carlo with the kit's statistical models.  Included by the Makefile.
#
#   make monte-carlo   sigma(V_M) against β-ratio modulation for UDVS, Eq. 7b, the spread table
#                      (global / mismatch / both), and the POCV Liberty of the
#                      lab corner checked by OpenSTA against a transistor-level
#                      chain Monte Carlo -> $(MC_OUT)/*.csv, reports/monte-carlo.md
#
# One ngspice deck per sample, at most 4 at once (MC_JOBS); sample i uses
# `.option seed=$(MC_SEED)+i`.  The POCV part needs the lab Liberty: `make lab`
# first (the rule below asks for it).  The POCV library is published into
# $(RESULTS)/lab-nominal only when its chain check passes on both edges and
# `pocv lab-nominal` is not left out (reports/unmet.md); otherwise an older one
# there is removed and the checked tables stay in $(MC_OUT)/pocv.  Exit status 3
# when a value failed or the POCV gate misses and the library is not left out
# (the report is written either way).
# Example, 10 samples in a scratch cache:
#   make monte-carlo MC_SAMPLES=10 CACHE=/tmp/js-mc-cache

MC_OUT ?= $(RESULTS)/monte-carlo
MC_SAMPLES ?= 100
MC_SEED ?= 1500
MC_JOBS ?= $(shell n=$(JOBS); [ $$n -gt 4 ] && n=4; echo $$n)
MC_REPORT ?= reports/monte-carlo.md

.PHONY: monte-carlo
monte-carlo: lab
	$(JS) monte-carlo --out $(MC_OUT) --cache $(CACHE) --jobs $(MC_JOBS) --samples $(MC_SAMPLES) \
	  --seed $(MC_SEED) --parts vm,spread,pocv --lib $(RESULTS)/lab-nominal --left-out $(LEFT_OUT_LIST) \
	  --report $(MC_REPORT)
