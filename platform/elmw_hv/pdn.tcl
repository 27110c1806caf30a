# ----------------------------------------------------------------------------
# pdn.tcl    rails on Metal1, straps on Metal4
# ----------------------------------------------------------------------------

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

define_pdn_grid -name {rows} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {rows} -layer {Metal1} -width {0.48} -followpins
add_pdn_stripe -grid {rows} -layer {Metal4} -width {1.20} -pitch {19.2} -offset {2.4}
add_pdn_connect -grid {rows} -layers {Metal1 Metal4}
