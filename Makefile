# ---------------------------------------------------------------------------
# Makefile    hoshake build, views and tests
# ---------------------------------------------------------------------------
export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

PYTHON   ?= python3
CELLS    ?= hoshake_c2r_1 hoshake_ac2p_1 hoshake_mutex2_1 hoshake_hbctl_1
TEST_CELLS := hoshake_vthn
BUILD    := build
GEN      := $(BUILD)/geometry/hoshake-gen
TEMPLATE := cells/template.json

CORNERS  := typ_1p20V_25C slow_1p08V_125C
TYPICAL  := typ_1p20V_25C

GDS      := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF      := $(CELLS:%=$(BUILD)/lef/%.lef)
DEVICES  := $(CELLS:%=$(BUILD)/devices/%.txt)
NETLISTS := $(CELLS:%=$(BUILD)/extracted/%.spice)
LIBERTY  := $(foreach corner,$(CORNERS),$(CELLS:%=$(BUILD)/lib/$(corner)/%.lib))
MODELS   := $(foreach cell,$(CELLS),$(BUILD)/cells/$(cell)/$(cell).v)
SCHEMATICS := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)

# Test structures are never characterised or placed, so they have no LEF
TEST_GDS := $(TEST_CELLS:%=$(BUILD)/gds/%.gds)

.PHONY: all setup geometry layout cell-views lef-update liberty liberty-update verilog \
        template test signoff clean

all: setup layout liberty block fifo-netlist test-netlist

# ===========================================================================
# Set-up
# ===========================================================================

setup:
	@sh scripts/setup.sh

# ===========================================================================
# Geometry core and layouts
# ===========================================================================

geometry: $(GEN)

$(GEN): geometry/CMakeLists.txt $(wildcard geometry/src/*.cpp geometry/src/*.hpp)
	cmake -S geometry -B $(BUILD)/geometry -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build $(BUILD)/geometry -j

layout: $(GDS) $(LEF) $(DEVICES) $(TEST_GDS)

generate = $(GEN) --recipe cells/$(1)/$(1).recipe --template $(TEMPLATE) \
  --gds $(BUILD)/gds/$(1).gds --lef $(BUILD)/lef/$(1).lef --devices $(BUILD)/devices/$(1).txt

.SECONDEXPANSION:
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef $(BUILD)/devices/%.txt: cells/$$*/$$*.recipe $(TEMPLATE) $(GEN)
	$(call generate,$*)

# The kit's own PCells draw the test structures, outside the row template
PCELL_LIB := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/python/sg13g2_pycell_lib
$(TEST_GDS): scripts/test_structure.py $(wildcard $(PCELL_LIB)/*.py $(PCELL_LIB)/ihp/*.py)
	$(PYTHON) scripts/test_structure.py --gds $@

# One cell's views from an existing generator, as a fault's build remakes them
CELL ?= hoshake_ac2p_1
cell-views:
	$(call generate,$(CELL))

# Committed abstracts are refreshed from the build, and [[rebuilt]] holds them equal.
lef-update: $(LEF)
	cp $(LEF) lef/

# ===========================================================================
# Extraction, characterisation and Verilog models
# ===========================================================================

$(NETLISTS) &: $(GDS) $(SCHEMATICS) signoff/central.toml
	signoff extract signoff/central.toml --out $(BUILD)/signoff/extract

liberty: $(LIBERTY) $(MODELS)

$(LIBERTY) &: $(NETLISTS) $(wildcard char/*.py char/cells/*.toml) signoff/central.limits.toml
	$(PYTHON) -m char.characterise $(CELLS) --extracted $(BUILD)/extracted --out $(BUILD)/lib

model = $(PYTHON) -m char.verilog --liberty $(1)/$(TYPICAL)/$(2).lib \
  --schematic cells/$(2)/$(2).spice --out $(3)

$(BUILD)/cells/%.v: $(LIBERTY) char/verilog.py char/liberty.py
	$(call model,$(BUILD)/lib,$(notdir $*),$@)

# Committed Liberty and models are refreshed from the build, and [[rebuilt]]
# holds them equal.
liberty-update: liberty
	for corner in $(CORNERS); do mkdir -p lib/$$corner && cp $(BUILD)/lib/$$corner/*.lib lib/$$corner/; done
	$(MAKE) verilog

verilog:
	$(foreach cell,$(CELLS),$(call model,lib,$(cell),cells/$(cell)/$(cell).v) &&) true

# ===========================================================================
# Template from the kit cells
# ===========================================================================

template:
	$(PYTHON) scripts/measure_template.py

# ===========================================================================
# Tests and sign-off
# ===========================================================================

test: setup layout block fifo-netlist test-netlist
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/central.toml

# Detailed-router pin access of every cell in every flip and track phase
.PHONY: pin-access cell-pin-access
pin-access: layout
	$(PYTHON) scripts/pin_access.py $(LEF)

# One cell's pin access on the views already built, as a fault's command runs it
cell-pin-access:
	$(PYTHON) scripts/pin_access.py $(BUILD)/lef/$(CELL).lef

# ===========================================================================
# Release 1 test block
# ===========================================================================
BLOCK_DIR    := $(BUILD)/block
BLOCK_RESULT := $(BLOCK_DIR)/results/ihp-sg13g2/test/base
FLOW         := $(MAKE) -C $(BLOCK_DIR) -f $(FLOW_HOME)/Makefile \
  DESIGN_CONFIG=$(CURDIR)/block/test/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_DIR) \
  NUM_CORES=$(shell nproc) PLATFORM=ihp-sg13g2

.PHONY: block
block: $(BLOCK_RESULT)/6_final.odb

# The flow starts afresh whenever a cell, view or block source changes
$(BLOCK_RESULT)/6_final.odb: $(GDS) $(wildcard lef/*.lef lib/*/*.lib block/test/*)
	rm -rf $(BLOCK_DIR) && mkdir -p $(BLOCK_DIR)
	$(FLOW)
	$(PYTHON) scripts/block_netlist.py block/test/hoshake_test.v $(BLOCK_RESULT)/6_final.v \
	  || { rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)

# ===========================================================================
# Release 2 FIFO-plus-arbiter netlist
# ===========================================================================
FIFO_VERILOG := block/fifo/hoshake_fifo.v
FIFO_NETLIST := $(BUILD)/fifo/hoshake_fifo.spice
FIFO_FRONT   := $(BUILD)/fifo/hoshake_fifo_front.spice
DLYM         := $(foreach cell,hoshake_dlym4_1 hoshake_dlym8_1,cells/$(cell)/$(cell).spice)
KIT_CELLS    := sg13g2_a21o_1 sg13g2_a22oi_1 sg13g2_inv_1 sg13g2_dlhq_1 sg13g2_dlygate4sd1_1
KIT_NETLISTS := $(KIT_CELLS:%=$(BUILD)/extracted/%.spice)
TEST_VERILOG := block/test/hoshake_test.v
TEST_NETLIST := $(BUILD)/test/hoshake_test.spice

.PHONY: fifo-netlist test-netlist
fifo-netlist: $(FIFO_NETLIST) $(FIFO_FRONT)
test-netlist: $(TEST_NETLIST)

# Kit cells as signoff extracts them from the kit's layout: the copies that it
# gives a deck bench that names a kit cell, and ngspice keeps the first
# definition of a subcircuit, so the block carries the same ones.
$(KIT_NETLISTS) &: signoff/central.toml
	signoff extract signoff/central.toml $(KIT_CELLS) --out $(BUILD)/signoff/extract-kit

$(FIFO_NETLIST): $(FIFO_VERILOG) scripts/block_spice.py scripts/block_netlist.py \
                 $(NETLISTS) $(KIT_NETLISTS) $(DLYM)
	$(PYTHON) scripts/block_spice.py $(FIFO_VERILOG) --cells $(NETLISTS) $(DLYM) $(KIT_NETLISTS) --out $@

# Arbiter and the first two stages without stage 2's latches, for the
# arbiter bench, whose 41 runs a point would take three times as long on the
# whole block
FRONT_INSTANCES := u_hold* u_mutex u_ack* u_req* u_select* u_match1 u_ctl1 u_stage1_* u_match2 u_ctl2
$(FIFO_FRONT): $(FIFO_VERILOG) scripts/block_spice.py scripts/block_netlist.py \
               $(NETLISTS) $(KIT_NETLISTS) $(DLYM)
	$(PYTHON) scripts/block_spice.py $(FIFO_VERILOG) --cells $(NETLISTS) $(DLYM) $(KIT_NETLISTS) \
	  --module hoshake_fifo_front --instances $(foreach pattern,$(FRONT_INSTANCES),'$(pattern)') --out $@

$(TEST_NETLIST): $(TEST_VERILOG) scripts/block_spice.py scripts/block_netlist.py \
                 $(NETLISTS) $(KIT_NETLISTS)
	$(PYTHON) scripts/block_spice.py $(TEST_VERILOG) --cells $(NETLISTS) $(KIT_NETLISTS) --out $@

# ===========================================================================
# OpenSTA timing of the routed test block
# ===========================================================================

.PHONY: block-timing
block-timing: block
	$(PYTHON) scripts/block_timing.py

# ===========================================================================
# Datasheets
# ===========================================================================

.PHONY: datasheet-figures datasheets

# Figures of a finished sign-off run, named by RUN ("signoff run ... on commit X")
SIGNOFF_BUILD ?= $(BUILD)
datasheet-figures:
	$(PYTHON) scripts/datasheet.py gather --build $(SIGNOFF_BUILD) --run "$(RUN)"

datasheets:
	$(PYTHON) scripts/datasheet.py pages
