# The corners, the hold margin, the seed and the report hook are those of seq.
include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

# The decimator reads DP and DN and feeds nothing back into the loop, so it is left out of the
# ngspice decks and its routed netlist is not turned into SPICE.
export DESIGN_NAME = dec
export DESIGN_NICKNAME = dec

# DESIGN
export VERILOG_FILES = $(REPO_DIR)/rtl/dec.sv
export SDC_FILE = $(FLOW_DIR)/dec.sdc

# FLOORPLAN
export DIE_AREA = 0 0 200 200
export CORE_AREA = 5.52 5.44 194.58 193.12
export PLACE_DENSITY = 0.5
