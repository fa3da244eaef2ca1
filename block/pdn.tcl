# GLOBAL CONNECTIONS
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VDDH} -pin_pattern {^VDDH$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# VOLTAGE DOMAIN
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VDDH}

# KIT GRID FOR VDD AND VSS
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring -nets {VDD VSS}
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring -nets {VDD VSS}

# VDDH
add_pdn_stripe -grid {grid} -layer {Metal3} -width {0.8} -pitch {3.78} -offset {1.89} \
  -extend_to_core_ring -nets {VDDH}
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {64.0} \
  -extend_to_core_ring -nets {VDDH}

add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {Metal3 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}
