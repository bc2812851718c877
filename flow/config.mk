FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: export it as the folder that holds the ihp-sg13g2 kit)
endif
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sequencer.sv)
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# the flow beside other benches
export NUM_CORES = 2

# CORNERS
# The kit's own standard-cell Liberty (revision 0.1.4; the platform carries 0.1.3), so that the flow repairs
# both extremes of DVDD, not one corner: slow 1.08 V 125 C, fast 1.32 V -40 C; synthesis maps at typical.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
# hold is repaired 0.1 ns past zero, so that the reload of the final layout, both corners at once, stays positive
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# A 100 um die: the stock power ring sits in the 20 um between die and core; a 54 um core failed the
# stock grid (PDN-0185).
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock tree too: at most 8 sinks a leaf buffer.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# FILL
# no decap cells, which the stock list holds
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
