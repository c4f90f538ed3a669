# ---------------------------------------------------------------------------
# config.mk    OpenROAD-flow-scripts set-up of the test block
# ---------------------------------------------------------------------------
HOSHAKE := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
CELLS   := hoshake_c2r_1 hoshake_ac2p_1 hoshake_mutex2_1 hoshake_hbctl_1

export PDK             = ihp-sg13g2
export PLATFORM        = ihp-sg13g2
export DESIGN_NAME     = hoshake_test
export DESIGN_NICKNAME = test

# Structural netlist, placed as written
export SYNTH_NETLIST_FILES = $(HOSHAKE)/block/test/hoshake_test.v
export SDC_FILE            = $(HOSHAKE)/block/test/hoshake_test.sdc

export ADDITIONAL_LEFS      = $(CELLS:%=$(HOSHAKE)/lef/%.lef)
export ADDITIONAL_GDS       = $(CELLS:%=$(HOSHAKE)/build/gds/%.gds)
export ADDITIONAL_TYP_LIBS  = $(CELLS:%=$(HOSHAKE)/lib/typ_1p20V_25C/%.lib)
export ADDITIONAL_SLOW_LIBS = $(CELLS:%=$(HOSHAKE)/lib/slow_1p08V_125C/%.lib)

# Floorplan
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20.16 18.90 120.00 120.96
export PLACE_DENSITY = 0.60

# Every instance and net is marked dont_touch before the floorplan, so no
# step may buffer, resize or restructure a handshake or data net.
export PRE_FLOORPLAN_TCL  = $(HOSHAKE)/block/test/dont_touch.tcl
export DONT_BUFFER_PORTS  = 1
export REMOVE_ABC_BUFFERS = 0
export GPL_TIMING_DRIVEN  = 0
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_LAST_GASP     = 1

# Decap cells break M1.b in the kit's deck, so only fill cells are placed
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 42
