# joulescale-datasheets: thin job control.  One ngspice session per deck;
# make -j runs the cells of a corner in parallel.
#
#   make setup            install what the project needs (apt), once per machine
#   make lab              build, characterise the lab cells at lab-nominal, write and check their Liberty
#   make test             build and run every test (what CI runs)
#   make test-fast        the unit tests that run no simulator
#   make bench            performance figures for reports/performance.md
#   make csv CORNER=name  characterise the cells at corners/name.corner

CORNER ?= lab-nominal
CELLS ?= lpflow_inputiso0p_1 lpflow_inputiso1n_1 lpflow_isobufsrc_4 lpflow_clkbufkapwr_8 \
         lpflow_clkinvkapwr_2 lpflow_inputisolatch_1 nand2_1
BUILD ?= build
RESULTS ?= results
CACHE ?= cache
JOBS ?= $(shell nproc)
JS := $(BUILD)/joulescale
# The tools read PDK_ROOT from the environment: `make PDK_ROOT=...` must reach them,
# so that a missing kit is the tool's own JS-901 line, not a make rule error.
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# NETLIST=extracted (or extracted-rc): the same flow on Magic-extracted, LVS-checked
# netlists (corners get `netlist = $(NETLIST)`, results go to $(RESULTS)/$(NETLIST); mk/extracted.mk).
NETLIST ?= kit
# MODELS=discrete: corners get `models = discrete` (the kit's ngspice/sky130.lib.spice, the
# foundry's per-corner models; reports/extraction.md), results go to $(RESULTS)/discrete.
# Extracted netlists default to it: the kit's ff/ss tables follow the discrete models
# (measured, reports/extraction.md), and only an extracted netlist is held to them closely.
MODELS ?= $(if $(filter extracted extracted-rc,$(NETLIST)),discrete,continuous)
ifeq ($(MODELS),discrete)
override RESULTS := $(RESULTS)/discrete
endif
ifneq ($(filter extracted extracted-rc,$(NETLIST)),)
override RESULTS := $(RESULTS)/$(NETLIST)
endif
ifneq ($(filter extracted extracted-rc,$(NETLIST))$(filter discrete,$(MODELS)),)
CORNER_DIR = $(RESULTS)/corners
$(CORNER_DIR)/%.corner: corners/%.corner
	@mkdir -p $(@D)
	@{ cat $<; echo; $(if $(filter-out kit,$(NETLIST)),echo "netlist = $(NETLIST)";) \
	   $(if $(filter discrete,$(MODELS)),echo "models = discrete";) } > $@.tmp && mv $@.tmp $@
else
CORNER_DIR = corners
endif
CORNER_FILE = $(CORNER_DIR)/$(CORNER).corner

.PHONY: all setup build lab csv test bench clean plot-tool
all: lab

setup:
	bash scripts/setup.sh

# Can python3 draw the plots?  A prerequisite of the runs whose reports or
# datasheets link scripts/plot.py's PNGs: without matplotlib they fail before
# writing anything, naming it (scripts/plot.py --check, exit 4).
plot-tool:
	@python3 scripts/plot.py --check

# Configure every time (a no-op when configured): a configure that failed
# (e.g. before `make setup` installed GoogleTest) leaves a CMakeCache.txt
# without a build system, which a file target would take as done.
build:
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD) -j $(JOBS)

# One CSV per cell and corner.  The run cache (keyed by the deck text and
# what it loads) makes a repeated run cheap; make only decides what to ask for.
CSVS = $(foreach c,$(CELLS),$(RESULTS)/$(CORNER)/sky130_fd_sc_hd__$(c).csv)

csv: build
	$(MAKE) --no-print-directory -j $(JOBS) $(CSVS)

$(RESULTS)/$(CORNER)/sky130_fd_sc_hd__%.csv: $(CORNER_FILE) $(JS)
	@mkdir -p $(@D)
	@$(JS) characterise --cell $* --corner $< --out $(@D) --cache $(CACHE)

# The default lab run: the 7 cells at lab-nominal, their Liberty and merged
# library, read back by OpenSTA and Yosys.
lab: build
	$(MAKE) --no-print-directory lib-check CORNER=lab-nominal

test: build
	cd $(BUILD) && ctest --output-on-failure -j $(JOBS)

# The unit tests that start no ngspice, OpenSTA or Yosys (seconds).
test-fast: build
	cd $(BUILD) && ctest --output-on-failure -j $(JOBS) -L fast

bench: build
	$(BUILD)/bench_timing_loop --cache $(CACHE)/bench
	$(BUILD)/bench_cells --cache $(CACHE)

clean:
	rm -rf $(BUILD) $(RESULTS)

# make validate (mk/validate.mk): kit agreement at the 16 kit corners and
# direct one-point runs (mk/direct.mk).
-include mk/*.mk

# Golden files: the tests leave what they produced in $(BUILD)/golden-actual;
# after reviewing the diff, `make golden` copies it over tests/cases.  A test
# run never rewrites a golden file itself.
.PHONY: golden messages test-fast
golden: build
	-cd $(BUILD) && ctest -R 'Golden' >/dev/null
	cp -r $(BUILD)/golden-actual/. tests/cases/
	git --no-pager diff --stat -- tests/cases

# docs/messages.md: every numbered message, from the source (a test checks it is current).
messages:
	tclsh scripts/find_messages.tcl > docs/messages.md

# A release is a dated tag, refused while reports/unmet.md lists a figure.
.PHONY: release
release: test
	@rows=$$(grep -c '^| `' reports/unmet.md || true); \
	if [ "$$rows" -ne 0 ]; then echo "release: refused, reports/unmet.md lists $$rows figure(s) not yet met" >&2; exit 1; fi
	git tag -a "release-$$(date +%Y-%m-%d)" -m "joulescale-datasheets release $$(date +%Y-%m-%d)"
