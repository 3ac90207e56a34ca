# ----------------------------------------------------------------------------
# Makefile    builds, extracts and tests the VUDRA library
# ----------------------------------------------------------------------------
BUILD   := build
CMAKE   := $(BUILD)/cmake
VENV    := $(BUILD)/venv
PYTHON  := $(VENV)/bin/python
CELLS   := $(notdir $(wildcard cells/*))
JOBS    ?= $(shell nproc)
CONFIG  := signoff/vudra_central.toml
BLOCK   := vudra_chain8
STEPS   := floorplan tapcell pdn place route final
KIT_XOR := sky130_fd_sc_hd__xor2_1
KIT_MAJ := sky130_fd_sc_hd__maj3_1
KIT_FA  := sky130_fd_sc_hd__fa_1
STAGES  := $(BUILD)/stage_times

# Each stage writes its time into $(STAGES), which .ci/run prints.
define started
@mkdir -p $(BUILD) && date +%s > $(BUILD)/.started_$@
endef
define finished
@echo "$@ $$(( $$(date +%s) - $$(cat $(BUILD)/.started_$@) ))" >> $(STAGES)
endef

DRPROP_NETLIST  ?= $(BUILD)/extracted/vudra_drprop_1.spice
DRPROP_LEF      ?=
DRCARRY_NETLIST ?= $(BUILD)/extracted/vudra_drcarry_1.spice
DRCARRY_LEF     ?=

.PHONY: all generators cells extract lib verilog benches device-leakage compare block test pytest signoff views clean

all: verilog benches device-leakage block

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

# a build tree configured for another checkout is set up again
generators:
	$(started)
	grep -qx 'CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)' $(CMAKE)/CMakeCache.txt 2>/dev/null || rm -rf $(CMAKE)
	cmake -S . -B $(CMAKE) -DCMAKE_BUILD_TYPE=Release > $(BUILD)/cmake.log 2>&1 || { cat $(BUILD)/cmake.log; exit 1; }
	cmake --build $(CMAKE) -j $(JOBS)
	$(finished)

cells: generators
	$(started)
	@for cell in $(CELLS); do echo "write $$cell"; $(CMAKE)/$$cell --out $(BUILD) || exit 1; done
	$(CMAKE)/template/vudra_site --out $(BUILD)
	$(finished)

extract: cells
	$(started)
	signoff extract $(CONFIG) $(CELLS) $(KIT_FA) $(KIT_XOR) $(KIT_MAJ)
	$(finished)

# ----------------------------------------------------------------------------
# Characterisation and models
# ----------------------------------------------------------------------------

lib: extract
	$(started)
	python3 -m char.characterise --cells $(CELLS) --out $(BUILD)/lib --runs $(BUILD)/char
	$(finished)

verilog: lib
	$(started)
	python3 -m char.verilog --lib $(BUILD)/lib/vudra__tt_025C_1v80.lib --cells $(CELLS) --out $(BUILD)/verilog
	$(finished)

# The device table is rebuilt for signoff to compare. The kit comparison takes
# minutes, so the tests only check the digests that doc/comparison.rst records.
device-leakage:
	$(started)
	python3 tools/device_leakage.py --runs $(BUILD)/device_leakage --out $(BUILD)/doc/device_leakage.rst
	$(finished)

# ----------------------------------------------------------------------------
# Bench decks
# ----------------------------------------------------------------------------

benches:
	$(started)
	mkdir -p $(BUILD)/benches
	python3 benches/write_leakage.py $(CONFIG) --out $(BUILD)/benches/leakage_$(notdir $(basename $(CONFIG))).sp
	python3 benches/write_chain8.py --out $(BUILD)/benches/chain8.sp
	$(finished)

# committed views are refreshed only on request
views: verilog benches compare device-leakage
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	for cell in $(CELLS); do cp $(BUILD)/verilog/$$cell.v cells/$$cell/; done
	cp $(BUILD)/benches/*.sp benches/
	cp $(BUILD)/doc/comparison.rst $(BUILD)/doc/device_leakage.rst doc/

# ----------------------------------------------------------------------------
# Kit comparison
# ----------------------------------------------------------------------------

# A schematic can stand in for an extracted netlist (DRCARRY_NETLIST=cells/vudra_drcarry_1/vudra_drcarry_1.cdl
# DRCARRY_LEF=none), and when both cells have one only the kit cells are extracted.
compare: $(if $(filter $(BUILD)/extracted/%,$(DRPROP_NETLIST) $(DRCARRY_NETLIST)),extract)
	signoff extract $(CONFIG) $(KIT_XOR) $(KIT_MAJ)
	python3 tools/compare.py --netlist $(DRPROP_NETLIST) --kit $(BUILD)/extracted/$(KIT_XOR).spice \
	    --carry-netlist $(DRCARRY_NETLIST) --carry-kit $(BUILD)/extracted/$(KIT_MAJ).spice \
	    $(if $(DRPROP_LEF),--lef $(DRPROP_LEF)) $(if $(DRCARRY_LEF),--carry-lef $(DRCARRY_LEF)) \
	    --runs $(BUILD)/compare --out $(BUILD)/doc/comparison.rst

# ----------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------

block: cells
	$(started)
	mkdir -p $(BUILD)/$(BLOCK)
	@for step in $(STEPS); do \
	    echo "$$step $(BLOCK)"; \
	    BLOCK=$(BLOCK) openroad -no_init -exit flow/$$step.tcl > $(BUILD)/$(BLOCK)/$$step.log 2>&1 \
	        || { tail -20 $(BUILD)/$(BLOCK)/$$step.log; exit 1; }; \
	done
	python3 flow/merge_gds.py --def $(BUILD)/$(BLOCK)/6_final.def \
	    --lef $(BUILD)/$(BLOCK)/sky130hs_wells.tlef lef/vudra_site.lef $(filter-out lef/vudra_site.lef,$(wildcard lef/*.lef)) \
	    --gds-dir $(BUILD)/gds --out $(BUILD)/$(BLOCK)/$(BLOCK).gds
	python3 tools/block_cdl.py blocks/$(BLOCK)/$(BLOCK).v --out $(BUILD)/$(BLOCK)/$(BLOCK).cdl
	signoff extract $(CONFIG) $(BLOCK)
	$(finished)

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

$(PYTHON): requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

test: pytest signoff

# Test files go to one worker each, so that a module's simulations run once.
pytest: $(PYTHON)
	$(started)
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile tests
	$(finished)

signoff:
	$(started)
	signoff run $(CONFIG)
	$(finished)

clean:
	rm -rf $(BUILD)
