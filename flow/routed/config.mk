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
SWATHBANK_CELLS = swb_ckdrv_1 swb_dice_1 swb_endcap_1
export ADDITIONAL_LEFS = $(SWATHBANK_CELLS:%=$(SWATHBANK)/lef/%.lef)
export ADDITIONAL_LIBS = $(SWATHBANK)/lib/swathbank__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(SWATHBANK_CELLS:%=$(SWATHBANK)/build/gds/%.gds)

# tap and end cap
# The platform's config.mk is read after this file and sets TAP_CELL_NAME to the
# kit's tap, so ours is an override. Our script also places it at the rows' ends.
override export TAP_CELL_NAME = swb_endcap_1
export TAPCELL_TCL = $(SWATHBANK)/flow/routed/tapcell.tcl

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
