# cfgreg8 on the hv33 rows
BLOCK_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = cfgreg8
export PLATFORM = hv33

# The netlist is already mapped to library cells, so yosys is skipped.
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/cfgreg8.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# floorplan
# Rows of 420 sites (201.6 um) hold the widest TMR cell (172.32 um) and both
# end taps with room to spare. The core's corner lies on whole sites and rows
# from the die's origin, so the platform's tracks fall alike in every row. The
# side margins hold the platform's supply stripes (5.42 um).
export DIE_AREA = 0 0 213.12 94.08
export CORE_AREA = 5.76 5.88 207.36 88.2
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/keep.tcl
export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/floorplan.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/pdn_check.tcl
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1

# placement
# Pins stay on the top and bottom edges, since the supply stripes' via stacks
# fill the side margins at every rail.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export PLACE_DENSITY = 0.65
export PRE_CTS_TCL = $(BLOCK_DIR)/cts.tcl

# routing
export ROUTING_LAYER_ADJUSTMENT = 0.05
