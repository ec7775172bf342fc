FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
REPO_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
SC_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# flow/dec.mk includes this file and replaces the names, the design files and the floorplan.
export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = sky130hd

# DESIGN
export VERILOG_FILES = $(REPO_DIR)/rtl/seq.sv
export SDC_FILE = $(FLOW_DIR)/seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# Timing repair runs at both corners. The slow library is the nearest to ss_cold (1.62 V, -40 C),
# and the fast one is taken cold because sky130 cells are fastest at -40 C, which binds hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15

# FLOORPLAN
# A fixed 50 um square leaves room for one met4 and one met5 strap of the stock grid.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5.52 5.44 44.62 44.88
export PLACE_DENSITY = 0.35

export OR_SEED = 1

# REPORT
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/report.tcl
