# Power grid of the kit block, built as ours: Metal1 rails joined by a Metal4 strap at each core edge
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins {Metal4}
add_pdn_stripe -grid grid -layer Metal1 -width 0.44 -followpins

# one strap per net, VDD on the first Metal4 track from the core's left edge, VSS on the last
set core [ord::get_core_area]
set core_width [expr {[lindex $core 2] - [lindex $core 0]}]
add_pdn_stripe -grid grid -layer Metal4 -width 0.44 -pitch $core_width \
  -offset [expr {0.48 - 0.22}] -nets VDD
add_pdn_stripe -grid grid -layer Metal4 -width 0.44 -pitch $core_width \
  -offset [expr {$core_width - 0.48 - 0.22}] -nets VSS
add_pdn_connect -grid grid -layers {Metal1 Metal4}
