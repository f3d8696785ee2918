add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# no core ring, because the tile is far smaller than the kit's ring wants
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_stripe -grid {grid} -layer {Metal1} -width $::env(ROW_RAIL_WIDTH) -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.2} -spacing {8.4} -pitch {19.2} -offset {3.6}
add_pdn_stripe -grid {grid} -layer {Metal5} -width {1.2} -spacing {8.88} -pitch {20.16} -offset {3.78}
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
