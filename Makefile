# ixsel library: program, cells, views, report and checks

CELLS := MUX2I_X1 TINV_X1 TBUF_X8
KIT := ihp-sg13g2
PLACER := z3
WORKERS ?= $(shell nproc)
PYTHON ?= python3

export PDK_ROOT

# Stop before any work when the kit's folder is not known, unless every goal can be made without the kit.
KITLESS_GOALS := venv program clean
ifneq ($(filter-out $(KITLESS_GOALS),$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: export PDK_ROOT as the folder that holds the kit $(KIT))
endif
ifeq ($(wildcard $(PDK_ROOT)/.),)
$(error PDK_ROOT=$(PDK_ROOT) is not a folder)
endif
endif

BUILD := build
VENV := $(BUILD)/venv
VENV_DONE := $(VENV)/z3-solver.installed
Z3_SOLVER := z3-solver==5.5.0.0
CMAKE_DIR := $(BUILD)/cmake
IXSEL := $(BUILD)/ixsel
SIGNOFF_CONFIG := signoff/ixsel.toml

# the z3 folder of the pip package, found by the shell once the venv exists
Z3_ROOT = $$(ls -d $(CURDIR)/$(VENV)/lib/python3*/site-packages/z3 | head -n 1)

cell_report = $(BUILD)/reports/$(1).json
CELL_DONE := $(foreach cell,$(CELLS),$(call cell_report,$(cell)))
SITES_LEF := $(BUILD)/lef/ixsel_sites.lef
EXTRACTED := $(BUILD)/extracted
CELL_NETLISTS := $(foreach cell,$(CELLS),$(EXTRACTED)/$(cell).spice)
LIBERTY := $(BUILD)/lib/ixsel_tt.lib $(BUILD)/lib/ixsel_ss.lib

SKEW_VALUES := $(BUILD)/signoff/ixsel.sim.skew/spec/values.csv
BLOCK_WORK := $(BUILD)/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/ser16x4_lane/base
BLOCK_DONE := $(BLOCK_RESULTS)/6_final.odb
BLOCK_LOGS := $(BLOCK_WORK)/logs/ihp-sg13g2/ser16x4_lane/base
BLOCK_TIMES ?= $(BLOCK_WORK)/flow_time.toml
RESOLVE := $(BUILD)/resolve
DATASHEET_PYTHON ?= /usr/bin/python3
DATASHEETS := $(BUILD)/datasheet
DRIVE_CASES := $(sort $(wildcard tests/cases/drives/*.toml))

.PHONY: all venv program cells cell-views cell extract liberty liberty-views views report release-report block block-flow block-report \
  lane-sim resolve datasheets drives \
  routability check clean FORCE
.DELETE_ON_ERROR:

all: cells liberty report

# python venv with z3-solver
venv: $(VENV_DONE)

$(VENV_DONE):
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check --no-cache-dir $(Z3_SOLVER)
	test -f "$(Z3_ROOT)/include/z3++.h"
	touch $@

# generator program
program: $(IXSEL)

# Configure again when the cache was made in another folder, because signoff builds each fault in a
# copy of the project.
$(IXSEL): $(VENV_DONE) $(if $(PROGRAM_BUILT),,FORCE)
	@if ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)" $(CMAKE_DIR)/CMakeCache.txt 2>/dev/null; then \
	  echo "rm -rf $(CMAKE_DIR)"; rm -rf $(CMAKE_DIR); \
	  z3_root=$(Z3_ROOT); \
	  echo "cmake -S . -B $(CMAKE_DIR) -DZ3_ROOT=$$z3_root"; \
	  cmake -S . -B $(CMAKE_DIR) -DZ3_ROOT="$$z3_root" || exit 1; \
	fi
	cmake --build $(CMAKE_DIR) -j $(WORKERS)
	@cmp -s $(CMAKE_DIR)/ixsel $@ || { echo "cp $(CMAKE_DIR)/ixsel $@"; cp $(CMAKE_DIR)/ixsel $@; }

# cells, one run a cell, several at once
# The sub-make takes the program as built, so cmake runs once.
cells: $(IXSEL)
	$(MAKE) --no-print-directory -j $(WORKERS) PROGRAM_BUILT=1 cell-views

cell-views: $(CELL_DONE) $(SITES_LEF)

# the double-height site
$(SITES_LEF): $(IXSEL)
	$(IXSEL) sites --out $@ --kit $(KIT) --pdk-root $(PDK_ROOT)

$(call cell_report,%): cells/%.toml $(IXSEL)
	$(IXSEL) build --spec $< --out $(BUILD) --kit $(KIT) --pdk-root $(PDK_ROOT) --placer $(PLACER)

# one cell's views, always regenerated
cell: $(IXSEL)
	@test -n "$(CELL)" || { echo "make cell needs CELL=NAME" >&2; exit 1; }
	@test -f cells/$(CELL).toml || { echo "no spec cells/$(CELL).toml" >&2; exit 1; }
	$(IXSEL) build --spec cells/$(CELL).toml --out $(BUILD) --kit $(KIT) --pdk-root $(PDK_ROOT) --placer $(PLACER)

# netlists with parasitics, as signoff extracts them
extract: cells
	$(MAKE) --no-print-directory PROGRAM_BUILT=1 $(CELL_NETLISTS)

$(EXTRACTED)/%.spice: $(call cell_report,%)
	signoff extract $(SIGNOFF_CONFIG) $* --to $(EXTRACTED) --out $(BUILD)/extract/$* -j 1

# Liberty at tt and ss, and the Verilog with specify delays, from ngspice runs on the extracted cells
liberty: extract
	$(MAKE) --no-print-directory PROGRAM_BUILT=1 liberty-views

liberty-views: $(LIBERTY)

$(LIBERTY) &: $(CELL_NETLISTS) $(foreach cell,$(CELLS),cells/$(cell).toml) $(IXSEL)
	$(IXSEL) char $(foreach cell,$(CELLS),--spec cells/$(cell).toml) --extracted $(EXTRACTED) --lef $(BUILD)/lef \
	  --out $(BUILD) --kit $(KIT) --pdk-root $(PDK_ROOT) --workers $(WORKERS)

# release 1 beside the kit's cells, with the skew of one signoff sim run of the skew bench
release-report: liberty
	signoff sim $(SIGNOFF_CONFIG) skew
	$(PYTHON) scripts/release_report.py $(BUILD)/reports/release1.md --lef-dir $(BUILD)/lef \
	  --lib-tt $(BUILD)/lib/ixsel_tt.lib --lib-ss $(BUILD)/lib/ixsel_ss.lib --values $(SKEW_VALUES)

# one ser16x4 lane through OpenROAD-flow-scripts, with the built LEF, Liberty and GDS
block: liberty
	$(MAKE) --no-print-directory PROGRAM_BUILT=1 block-flow

block-flow: $(BLOCK_DONE)

BLOCK_SOURCES := $(addprefix block/,ser16x4_lane.v ser16x4_lane.sdc config.mk dont_touch.tcl post_pdn.tcl) lef/ixsel_double_rows.tcl

$(BLOCK_DONE): $(BLOCK_SOURCES) $(LIBERTY) $(CELL_DONE)
	@test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set: export it as the flow folder of OpenROAD-flow-scripts" >&2; exit 1; }
	rm -rf $(BLOCK_WORK)
	mkdir -p $(BLOCK_WORK)
	@start=$$(date +%s); \
	echo "make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk ... > $(BLOCK_WORK)/flow.log"; \
	if ! MAKEFLAGS= make --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    WORK_HOME=$(CURDIR)/$(BLOCK_WORK) IXSEL_BUILD=$(CURDIR)/$(BUILD) NUM_CORES=$(WORKERS) \
	    > $(BLOCK_WORK)/flow.log 2>&1; then tail -n 40 $(BLOCK_WORK)/flow.log; exit 1; fi; \
	echo "seconds = $$(( $$(date +%s) - start ))" > $(BLOCK_WORK)/flow_time.toml; \
	echo "cores = $(WORKERS)" >> $(BLOCK_WORK)/flow_time.toml; \
	echo "commit = \"$$(git rev-parse HEAD)\"" >> $(BLOCK_WORK)/flow_time.toml; \
	cat $(BLOCK_WORK)/flow_time.toml

# the routed lane against a PRBS7 stream from every start state of its count, with its delays at tt
lane-sim: block
	$(PYTHON) block/lane_sim.py

# area, wire length and slack of the routed lane at tt and ss, and the flow's wall times
block-report: block
	$(PYTHON) scripts/block_report.py $(BUILD)/reports/block.md --results $(BLOCK_RESULTS) --metrics $(BLOCK_LOGS) \
	  --lib-tt $(BUILD)/lib/ixsel_tt.lib --lib-ss $(BUILD)/lib/ixsel_ss.lib $(addprefix --flow-time ,$(BLOCK_TIMES))

# the independent placement check of the built cells, with its resolve: rows in signoff/pending
resolve: cells
	$(VENV)/bin/python check/placement.py check $(CELLS) --cdl-dir cdl --reports $(BUILD)/reports \
	  --lef-dir $(BUILD)/lef --geometry $(BUILD)/geometry --pending signoff/pending --out $(RESOLVE)
	$(PYTHON) check/resolve_report.py $(BUILD)/reports/resolve.md $(CELLS) --results $(RESOLVE)

# one A4 page a cell: matplotlib of Debian's python3, the layout through klayout under PYTHON_EXE
datasheets: release-report
	$(DATASHEET_PYTHON) scripts/datasheet.py $(CELLS) --out $(DATASHEETS) --gds-dir $(BUILD)/gds --lef-dir $(BUILD)/lef \
	  --lib-tt $(BUILD)/lib/ixsel_tt.lib --lib-ss $(BUILD)/lib/ixsel_ss.lib --values $(SKEW_VALUES)

# the drive cases above X1, built with the default count limits and judged against signoff/pending
drives: program
	$(PYTHON) scripts/drive_cases.py $(BUILD)/reports/units.md $(DRIVE_CASES) --ixsel $(IXSEL) --out $(BUILD)/drives \
	  --workers $(WORKERS)

# committed views and reports from the built ones
views: cells liberty report release-report block-report resolve
	mkdir -p cdl lef lib verilog reports
	cp $(foreach cell,$(CELLS),$(BUILD)/cdl/$(cell).cdl) cdl/
	cp $(foreach cell,$(CELLS),$(BUILD)/lef/$(cell).lef) $(wildcard $(BUILD)/lef/ixsel_sites.lef) lef/
	cp $(LIBERTY) lib/
	cp $(foreach cell,$(CELLS),$(BUILD)/verilog/$(cell).v) verilog/
	cp $(BUILD)/reports/cells.md $(BUILD)/reports/release1.md $(BUILD)/reports/block.md \
	  $(BUILD)/reports/resolve.md reports/

# width report
report: cells
	$(PYTHON) scripts/cells_report.py $(BUILD)/lef $(BUILD)/reports/cells.md

# the built cells in a dense block beside kit cells, routed by OpenROAD on the platform's tracks
routability: cells
	$(PYTHON) tests/routability.py $(BUILD)/lef

# unit tests, sign-off and the pending list
check: all release-report block-report resolve datasheets drives
	@status=0; \
	echo "ctest --test-dir $(CMAKE_DIR) --output-on-failure -j $(WORKERS)"; \
	ctest --test-dir $(CMAKE_DIR) --output-on-failure -j $(WORKERS) || status=1; \
	echo "signoff run $(SIGNOFF_CONFIG)"; \
	signoff run $(SIGNOFF_CONFIG) || status=1; \
	echo; echo "== Open items (signoff/pending) =="; \
	cat signoff/pending || status=1; \
	exit $$status

clean:
	rm -rf $(BUILD)

FORCE:
