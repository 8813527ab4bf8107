# Issue 16 section 3: internal power checks.  Included by the Makefile.
#
#   make power-agreement   characterise CELLS at the kit's 16 PVT points (the
#                          kit-agreement CSVs, mk/validate.mk) and compare every
#                          rise_power/fall_power point with the kit's tables:
#                          $(VALIDATE_OUT)/power-errors.csv and the
#                          "internal-power" section of reports/kit-agreement.md
#   make power-playback    one transition of lpflow_clkinvkapwr_2 at an off-grid
#                          point against our lab-nominal Liberty (needs `make lib`)

.PHONY: power-agreement power-playback

power-agreement: build
	-@$(MAKE) --no-print-directory kit-csvs
	$(JS) power-kit --corners "$(KIT_CORNERS)" --cells "$(CELLS)" --results $(RESULTS) \
	    --out $(VALIDATE_OUT) --report $(KIT_REPORT)

PLAYBACK_CELL ?= lpflow_clkinvkapwr_2
power-playback: build
	$(MAKE) --no-print-directory CORNER=lab-nominal CELLS=$(PLAYBACK_CELL) lib
	$(JS) power-playback --cell $(PLAYBACK_CELL) --corner corners/lab-nominal.corner \
	    --lib $(RESULTS)/lab-nominal/sky130_fd_sc_hd__$(PLAYBACK_CELL).lib --slew 0.2e-9 --load 0.02e-12 \
	    --cache $(CACHE)
