# ITSAL power grid

# Connect the supply pins
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# Follow the rails on Metal1 and strap them on Metal4 and Metal5
define_pdn_grid -name core -voltage_domains CORE -pins Metal5
add_pdn_stripe -grid core -layer Metal1 -width $::itsal::rail_width -followpins
add_pdn_stripe -grid core -layer Metal4 -width 0.80 -pitch $::itsal::strap_pitch_x \
  -offset $::itsal::strap_offset_x -extend_to_boundary
add_pdn_stripe -grid core -layer Metal5 -width 0.80 -pitch $::itsal::strap_pitch_y \
  -offset $::itsal::strap_offset_y -extend_to_boundary
add_pdn_connect -grid core -layers {Metal1 Metal4}
add_pdn_connect -grid core -layers {Metal4 Metal5}
pdngen
