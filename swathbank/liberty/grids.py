"""Table indices, thresholds and search settings of the characteriser."""

# slew thresholds in % of the swing, as in the kit's own libraries
SLEW_LOW = 20
SLEW_HIGH = 80

# input transitions, ns
SLEWS = (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.45, 0.64, 1.0, 1.5)

# output loads, pF; the driver's reach past its largest allowed loads (54.5 fF on CKN,
# 54.7 fF on CKP, doc/results.rst)
DRIVER_LOADS = (0.001, 0.003, 0.006, 0.012, 0.02, 0.03, 0.045, 0.07)
CORE_LOADS = (0.0005, 0.001, 0.002, 0.003, 0.005, 0.008, 0.012, 0.02)

# an output's max_capacitance is the load at which its slowest transition reaches this, ns
MAX_TRANSITION = 1.5

# setup and hold tables: CKP transition by D transition, ns
CONSTRAINT_SLEWS = (0.01, 0.5, 1.5)

# Q's load during the setup and hold searches, pF
SEARCH_LOAD = 0.002

# Searches start at the top of the bracket, which must pass, and halve it until it is no
# wider than the resolution. The bracket reaches this far past both edges' full ramps, so
# that slow edges still start in a passing place. The pass side of the last bracket is
# published, so a published constraint lies at most the resolution above the cell's own.
SEARCH_MARGIN_NS = 1.0
SEARCH_RESOLUTION_NS = 0.001

# CKP after CKN at 50 % on CLK's rising and falling edge, ps, from `make lag-range` at
# commit b233dd3: none (CKN the exact complement), the smallest and the largest of the
# two loads on each edge
LAGS_PS = {
    "tt": {"none": (0.0, 0.0), "smallest": (87.7, 94.9), "largest": (99.2, 95.4)},
    "ss": {"none": (0.0, 0.0), "smallest": (129.9, 141.9), "largest": (145.1, 145.4)},
}

# swb_bank6, whose extracted netlist of 300 devices takes about 20 s a table point and
# 8 s a search trial at tt: its CLK transitions, Q loads and constraint grid are fewer
# than the cores'
BANK_SLEWS = (0.02, 0.2, 1.0)
BANK_LOADS = (0.0005, 0.004, 0.02)
BANK_CONSTRAINT_SLEWS = (0.02, 0.5)

# minimum pulse widths: clock transition, ns. The reference tree inverter's CLK rise on the
# extracted bank is TREE_SLEW_NS from 20 to 80 % (`make tree-slew`), and the bank's grid
# reaches it at ss, since a narrow pulse with slow edges needs more width (review R34).
PULSE_SLEWS = (0.02, 0.2, 0.5)
BANK_PULSE_SLEWS = (0.02, 0.2)
TREE_SLEW_NS = {"tt": 0.1513, "ss": 0.1924}

# where each Verilog specify value is read: transition index and load index
SPECIFY_POINT = (3, 2)
SPECIFY_BANK_POINT = (1, 1)
SPECIFY_CONSTRAINT_POINT = (0, 0)
