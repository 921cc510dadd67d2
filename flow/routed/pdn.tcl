# The core draws met2 right over its rails, and pdngen does not look at cell
# obstructions, so a via stack from the rails to a met4 strap over a core would
# short a storage node to the supply. The rails therefore meet the grid only at
# a ring outside the core area, where no row cell lies.

# global connections
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# voltage domain
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# rails and ring
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4 met5}
add_pdn_ring -grid {grid} -layers {met4 met5} -widths {1.6 1.6} -spacings {1.6 1.6} -core_offsets {1.0 1.0}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
