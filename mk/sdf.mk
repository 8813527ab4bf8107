# Issue 14: Verilog models, SDF for the gated-clock design, ring oscillator.
# Included by the Makefile.
#
#   make verilog   $(SDF_OUT)/verilog/<cell>.v from the lab-nominal Liberty, compiled by
#                  Icarus -gspecify with and without USE_POWER_PINS (zero warnings)
#   make sdf       verilog, then tests/cases/sdf/gated_clock.sv synthesised by Yosys onto
#                  that Liberty, our SDF (full and --delays-only) and the checks against
#                  OpenSTA write_sdf/read_sdf and Icarus -> reports/sdf.md
#   make ring      the ring oscillator (ngspice vs OpenSTA) at lab-nominal and at the
#                  stand-in corners RING_STANDINS -> reports/ring-oscillator.md
#
# Exit status 3 from sdf-check or ring when a bound is not met (for ring, at
# any corner that ran, stand-in or not), so make fails; the report is written
# either way.

SDF_CORNER ?= lab-nominal
SDF_OUT ?= $(RESULTS)/sdf
SDF_LIB = $(RESULTS)/$(SDF_CORNER)/joulescale_$(SDF_CORNER).lib
SDF_INPUT_SLEW ?= 0.05
SDF_OUTPUT_LOAD ?= 0.005
SDF_OPTIONS = --input-slew $(SDF_INPUT_SLEW) --output-load $(SDF_OUTPUT_LOAD)
SDF_REPORT ?= reports/sdf.md

.PHONY: verilog sdf ring

verilog: build
	$(MAKE) --no-print-directory lib CORNER=$(SDF_CORNER)
	$(JS) verilog --lib $(SDF_LIB) --out $(SDF_OUT)/verilog
	@for d in "" "-DUSE_POWER_PINS"; do \
	  iverilog -gspecify $$d -o $(SDF_OUT)/verilog/models.vvp $(SDF_OUT)/verilog/*.v > $(SDF_OUT)/verilog/iverilog.log 2>&1 \
	    || { cat $(SDF_OUT)/verilog/iverilog.log; exit 1; }; \
	  if [ -s $(SDF_OUT)/verilog/iverilog.log ]; then cat $(SDF_OUT)/verilog/iverilog.log; exit 1; fi; \
	done; echo "verilog: Icarus compiled every model with no message, with and without USE_POWER_PINS"

sdf: verilog
	JS_LIBERTY=$(SDF_LIB) JS_NETLIST=$(SDF_OUT)/gated_clock.v yosys -q -c tcl/yosys_gated_clock.tcl
	$(JS) sdf --netlist $(SDF_OUT)/gated_clock.v --lib $(SDF_LIB) $(SDF_OPTIONS) --out $(SDF_OUT)/gated_clock.sdf
	$(JS) sdf --netlist $(SDF_OUT)/gated_clock.v --lib $(SDF_LIB) $(SDF_OPTIONS) --delays-only \
	  --out $(SDF_OUT)/gated_clock.delays.sdf
	$(JS) sdf-check --netlist $(SDF_OUT)/gated_clock.v --lib $(SDF_LIB) $(SDF_OPTIONS) \
	  --sdf $(SDF_OUT)/gated_clock.sdf --sdf-delays $(SDF_OUT)/gated_clock.delays.sdf \
	  --clock clk --to 'q_out[0]' --work $(SDF_OUT)/check --report $(SDF_REPORT)

# The ring needs only its two cells' Liberty at each corner: lab-nominal, the
# three V/T grid points RING_GRID_POINTS of corners/$(RING_GRID).grid (each
# point's merged Liberty of the two cells, `make lib GRID=... POINT=...`), and
# RING_STANDINS, kit corners that stood in for those points before the grid
# existed, kept for their own rows (ss_n40C_1v28 holds a Left out row).  A
# cell left out at a corner (reports/unmet.md, Left out) gets no Liberty file
# (the liberty command exits 0); the ring command then does not run that
# corner and names it in the report.
RING_CELLS = nand2_1 lpflow_clkinvkapwr_2
RING_GRID ?= lab-vt
RING_GRID_POINTS ?= tt_1p20V_25C tt_0p90V_125C tt_1p80V_n40C
RING_STANDINS ?= ss_n40C_1v28 ss_100C_1v40 ff_n40C_1v76
RING_INVERTERS ?= 4
RING_REPORT ?= reports/ring-oscillator.md
RING_LIBS = $(foreach cell,$(RING_CELLS),--lib $(RESULTS)/$(1)/sky130_fd_sc_hd__$(cell).lib)

ring: build
	@for c in $(SDF_CORNER) $(RING_STANDINS); do \
	  $(MAKE) --no-print-directory -j $(JOBS) CORNER=$$c \
	    $(foreach cell,$(RING_CELLS),$(RESULTS)/$$c/sky130_fd_sc_hd__$(cell).lib) || exit 1; \
	done
	@# A point whose ring cells reports/unmet.md leaves out has no merged Liberty
	@# (merge refuses, JS-3613): the ring command then names it as left out and
	@# does not run it; at any other point a missing file is the ring's own error.
	@for p in $(RING_GRID_POINTS); do \
	  $(MAKE) --no-print-directory lib GRID=$(RING_GRID) POINT=$$p GRID_CELLS="$(RING_CELLS)" || \
	    echo "ring: no merged Liberty of the ring cells at $$p (the ring command decides)"; \
	done
	$(JS) ring --inverters $(RING_INVERTERS) --cache $(CACHE) --work $(RESULTS)/ring --left-out $(LEFT_OUT_LIST) \
	  --corner corners/$(SDF_CORNER).corner $(call RING_LIBS,$(SDF_CORNER)) \
	  $(foreach p,$(RING_GRID_POINTS),--corner $(RESULTS)/$(RING_GRID)/points/$(p).corner \
	    --lib $(RESULTS)/$(RING_GRID)/lib/$(p).lib --label "$(RING_GRID) $(p)") \
	  $(foreach s,$(RING_STANDINS),--corner corners/$(s).corner $(call RING_LIBS,$(s)) --stand-in) \
	  --note "The V/T grid's three points (1.2 V/25 C, 0.9 V/125 C, 1.8 V/-40 C) are points of corners/$(RING_GRID).grid, each with its merged Liberty of the two ring cells (make lib GRID=$(RING_GRID) POINT=...)." \
	  --note "Rows marked stand-in are kit corners (their own process section, VDD and temperature) that stood in for the grid points before the grid existed; they are judged like any other row." \
	  --report $(RING_REPORT)
