# ---------------------------------------------------------------------------
# Makefile    hoshake build, views and tests
# ---------------------------------------------------------------------------
export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

PYTHON   ?= python3
CELLS    ?= hoshake_c2r_1 hoshake_ac2p_1
BUILD    := build
GEN      := $(BUILD)/geometry/hoshake-gen
TEMPLATE := cells/template.json

GDS      := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF      := $(CELLS:%=$(BUILD)/lef/%.lef)
DEVICES  := $(CELLS:%=$(BUILD)/devices/%.txt)

.PHONY: all setup geometry layout cell-views lef-update template test signoff clean

all: setup layout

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

layout: $(GDS) $(LEF) $(DEVICES)

generate = $(GEN) --recipe cells/$(1)/$(1).recipe --template $(TEMPLATE) \
  --gds $(BUILD)/gds/$(1).gds --lef $(BUILD)/lef/$(1).lef --devices $(BUILD)/devices/$(1).txt

.SECONDEXPANSION:
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef $(BUILD)/devices/%.txt: cells/$$*/$$*.recipe $(TEMPLATE) $(GEN)
	$(call generate,$*)

# One cell's views from an existing generator, as a fault's build remakes them
CELL ?= hoshake_ac2p_1
cell-views:
	$(call generate,$(CELL))

# Committed abstracts are refreshed from the build, and [[rebuilt]] holds them equal.
lef-update: $(LEF)
	cp $(LEF) lef/

# ===========================================================================
# Template from the kit cells
# ===========================================================================

template:
	$(PYTHON) scripts/measure_template.py

# ===========================================================================
# Tests and sign-off
# ===========================================================================

test: setup layout
	$(PYTHON) -m pytest -q tests

signoff: layout
	signoff run signoff/central.toml

clean:
	rm -rf $(BUILD)
