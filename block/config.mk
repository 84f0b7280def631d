# tagger_front on ihp-sg13g2

export WHICHFIRST := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME = tagger_front
export DESIGN_NICKNAME = tagger_front
export PLATFORM = ihp-sg13g2

# the structural netlist, in place of synthesis
export BLOCK_NETLIST ?= $(WHICHFIRST)/block/tagger_front.v
export SYNTH_NETLIST_FILES = $(BLOCK_NETLIST)
export SDC_FILE = $(WHICHFIRST)/block/tagger_front.sdc

# the library's cells as just built, and its typical Liberty
export ADDITIONAL_LEFS = $(sort $(wildcard $(WHICHFIRST)/build/lef/whf_*.lef))
export ADDITIONAL_GDS = $(sort $(wildcard $(WHICHFIRST)/build/gds/whf_*.gds))
export ADDITIONAL_TYP_LIBS = $(WHICHFIRST)/views/lib/whichfirst_typ_1p20V_25C.lib

# Give the core 15 rows on the 3.78 um row grid, since a 14-row core failed the power grid
# (PDN-0185) in a probe, and keep the die margin above the platform's 17.5 um so that no pin lands
# on the ring
export CORE_AREA = 17.76 18.90 132.96 75.60
export DIE_AREA = 0 0 150.72 94.50
export PLACE_DENSITY = 0.65

# Fill with plain fill cells, since the kit's decap cells can break M1.b beside other kit cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# supplies and dont_touch before the floorplan's repair, timing through the latch after extraction
export BLOCK_KEEP ?= whf_*
export PRE_FLOORPLAN_TCL = $(WHICHFIRST)/block/keep.tcl
export POST_FINAL_REPORT_TCL = $(WHICHFIRST)/block/timing.tcl
