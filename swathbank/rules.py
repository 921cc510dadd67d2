"""SKY130 layers, design rules and row geometry used by every generator.

Rule values are from the SkyWater SKY130 PDK documentation, section "Design Rules",
subsection "Periphery Rules", and carry the rule names used there. Layer numbers are
from the same documentation, section "GDS Layers Information". Row geometry follows the
sky130_fd_sc_hd library (the `unithd` site of its technology LEF and the layouts of its
cells). Where we draw more than the minimum, the margin is named beside the value.
"""

DBU = 0.001

# GDS layers
LAYERS = {
    "nwell": (64, 20),
    "nwell_label": (64, 5),
    "nwell_pin": (64, 16),
    "pwell_label": (64, 59),
    "pwell_pin": (122, 16),
    "diff": (65, 20),
    "diff_label": (65, 6),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "boundary": (235, 4),
}

# diffusion and tap
DIFF_WIDTH = 0.15              # difftap.1
DIFF_SPACE = 0.27              # difftap.3
NWELL_ENCLOSE_PDIFF = 0.18     # difftap.8
NDIFF_NWELL_SPACE = 0.34       # difftap.9
NWELL_ENCLOSE_NTAP = 0.18      # difftap.10
PTAP_NWELL_SPACE = 0.13        # difftap.11

# well
NWELL_WIDTH = 0.84             # nwell.1
NWELL_SPACE = 1.27             # nwell.2a

# poly
POLY_WIDTH = 0.15              # poly.1a
POLY_SPACE = 0.21              # poly.2
POLY_DIFF_SPACE = 0.075        # poly.4
DIFF_EXTEND_GATE = 0.25        # poly.7
POLY_ENDCAP = 0.13             # poly.8

# local interconnect contact
LICON_SIZE = 0.17              # licon.1
LICON_SPACE = 0.17             # licon.2
DIFF_ENCLOSE_LICON = 0.04      # licon.5a
DIFF_ENCLOSE_LICON_END = 0.06  # licon.5c, on one of two adjacent sides
POLY_ENCLOSE_LICON = 0.05      # licon.8
POLY_ENCLOSE_LICON_END = 0.08  # licon.8a, on one of two adjacent sides
LICON_GATE_SPACE = 0.055       # licon.11
POLY_LICON_DIFF_SPACE = 0.19   # licon.14
NPC_ENCLOSE_LICON = 0.10       # licon.15
NPC_WIDTH = 0.27               # npc.1
NPC_SPACE = 0.27               # npc.2
NPC_DIFF_LICON_SPACE = 0.09    # licon.4

# implants and threshold adjust
SDM_WIDTH = 0.38               # nsd.1, psd.1
SDM_SPACE = 0.38               # nsd.2, psd.2
SDM_ENCLOSE_DIFF = 0.125       # nsd.5a, psd.5a
HVTP_WIDTH = 0.38              # hvtp.1
HVTP_SPACE = 0.38              # hvtp.2

# local interconnect
LI_WIDTH = 0.17                # li.1
LI_SPACE = 0.17                # li.3
LI_ENCLOSE_LICON_END = 0.08    # li.5, on one of two adjacent sides
LI_AREA = 0.0561               # li.6

# mcon and met1
MCON_SIZE = 0.17               # ct.1
MCON_SPACE = 0.19              # ct.2
M1_WIDTH = 0.14                # m1.1
M1_SPACE = 0.14                # m1.2
M1_ENCLOSE_MCON = 0.03         # m1.4
M1_ENCLOSE_MCON_END = 0.06     # m1.5, on one of two adjacent sides
M1_AREA = 0.083                # m1.6

# via and met2
VIA_SIZE = 0.15                # via.1a
VIA_SPACE = 0.17               # via.2
M1_ENCLOSE_VIA = 0.055         # via.4a
M1_ENCLOSE_VIA_END = 0.085     # via.5a, on one of two adjacent sides
M2_WIDTH = 0.14                # m2.1
M2_SPACE = 0.14                # m2.2
M2_ENCLOSE_VIA = 0.055         # m2.4
M2_ENCLOSE_VIA_END = 0.085     # m2.5, on one of two adjacent sides
M2_AREA = 0.0676               # m2.6

# devices
GATE_LENGTH = 0.15
# The kit's models start at 0.42 um, and the plan allows nothing narrower.
MIN_GATE_WIDTH = 0.42
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# unithd row, as in sky130_fd_sc_hd
SITE = "unithd"
SITE_WIDTH = 0.46
ROW_HEIGHT = 2.72
RAIL_WIDTH = 0.48              # met1, centred on the cell's top and bottom edges
LI_RAIL_WIDTH = 0.17
NWELL_BOTTOM = 1.305
NWELL_OVERHANG = 0.19          # beyond the cell's sides and top, to merge with neighbours
NSDM_TOP = 1.015
PSDM_BOTTOM = 1.355
IMPLANT_OVERHANG = 0.19        # beyond the top and bottom edges
HVTP_BOTTOM = 1.25
NPC_BAND = (0.975, 1.345)
GATE_CONTACT_Y = 1.16          # centre of the poly contacts between the two rows
NDIFF_BOTTOM = 0.235
PDIFF_TOP = 2.485

# kit routing grid (sky130_fd_sc_hd technology LEF)
LI1_PITCH = (0.46, 0.34)
LI1_OFFSET = (0.23, 0.17)
MET1_PITCH = (0.34, 0.34)
MET1_OFFSET = (0.17, 0.17)
MET2_PITCH = (0.46, 0.46)
MET2_OFFSET = (0.23, 0.23)

# contacted gate pitch of our transistors: licon, two licon-to-gate gaps and a gate,
# rounded up to the site so that source and drain columns fall on li1 tracks
GATE_PITCH = 0.46


def layer(layout, name):
    """Layer index of a named layer in a klayout.db Layout."""
    gds_layer, datatype = LAYERS[name]
    return layout.layer(gds_layer, datatype)


def snap(value, grid=0.005):
    """Round a coordinate to the kit's 5 nm manufacturing grid (x.1)."""
    return round(round(value / grid) * grid, 4)
