# Issue 16 section 3: internal power checks.  Included by the Makefile.
#
#   make power-agreement   characterise CELLS at the kit's 16 PVT points (the
#                          kit-agreement CSVs, mk/validate.mk) and compare every
#                          rise_power/fall_power point with the kit's tables:
#                          $(VALIDATE_OUT)/power-errors.csv and the
#                          "internal-power" section of reports/kit-agreement.md
#   make power-playback    every internal power and leakage value of PLAYBACK_CELLS
#                          (default the lab cells) in our lab-nominal Liberty against
#                          a transistor-level run of its own: each combinational
#                          output edge at an off-grid point, each input pin's
#                          internal_power group (its `when` state) at three slews,
#                          each leakage_power state; writes PLAYBACK_REPORT
#                          (reports/power-playback.md, its three gates)

.PHONY: power-agreement power-playback

power-agreement: build
	-@$(MAKE) --no-print-directory kit-csvs
	$(JS) power-kit --corners "$(KIT_CORNERS)" --cells "$(CELLS)" --results $(RESULTS) \
	    --out $(VALIDATE_OUT) --report $(KIT_REPORT)

# The output edges at 0.2 ns / 20 fF lie between grid points on both axes of
# the kit's 7x7 and of lab-nominal's 13x13; the input pins at the slew axis's
# ends and 0.2 ns between its points.
PLAYBACK_CELLS ?= $(CELLS)
PLAYBACK_REPORT ?= reports/power-playback.md
power-playback: build
	$(MAKE) --no-print-directory CORNER=lab-nominal CELLS="$(PLAYBACK_CELLS)" lib
	$(JS) power-playback $(foreach c,$(PLAYBACK_CELLS),--cell $(c)) --corner corners/lab-nominal.corner \
	    --lib $(RESULTS)/lab-nominal/joulescale_lab-nominal.lib --slew 0.2e-9 --load 0.02e-12 \
	    --input-slew 0.01e-9 --input-slew 0.2e-9 --input-slew 1.5e-9 --cache $(CACHE) --report $(PLAYBACK_REPORT)
