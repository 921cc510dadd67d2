export DESIGN_NAME = swb_routed
export PLATFORM = sky130hd

# our copy of the platform, and all output under build/routed
SWATHBANK := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
export PLATFORM_DIR = $(SWATHBANK)/build/flow/platform/sky130hd
export WORK_HOME = $(SWATHBANK)/build/routed

# The netlist is structural, so synthesis is skipped and ORFS places it as written.
export VERILOG_FILES = $(SWATHBANK)/flow/routed/swb_routed.v
export SYNTH_NETLIST_FILES = $(VERILOG_FILES)
export SDC_FILE = $(SWATHBANK)/flow/routed/constraint.sdc

# our cells
export ADDITIONAL_LEFS = $(SWATHBANK)/lef/swb_ckdrv_1.lef $(SWATHBANK)/lef/swb_dice_1.lef
export ADDITIONAL_LIBS = $(SWATHBANK)/lib/swathbank__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(SWATHBANK)/build/gds/swb_ckdrv_1.gds $(SWATHBANK)/build/gds/swb_dice_1.gds

# floorplan, with the platform's own power grid over the rows; its met5 straps are
# 27.2 um apart, which a core area under about 30 um on a side cannot hold
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.50

# ports
# D and Q go straight to the cores, as in the bank, without port buffers.
export DONT_BUFFER_PORTS = 1

# clock pair
# CKN and CKP must reach the six cores from swb_ckdrv_1 alone. The script sets
# dont_touch on both after the netlist is read, which keeps every repair step off
# them, and has CTS skip them, since CTS ignores dont_touch and fails on it.
export POST_SYNTH_TCL = $(SWATHBANK)/flow/routed/clock_pair.tcl
export PRE_CTS_TCL = $(SWATHBANK)/flow/routed/clock_pair.tcl
