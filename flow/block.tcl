# ITSAL block flow

set platform $::env(PLATFORM_DIR)
set results $::env(RESULTS_DIR)
source $platform/template.tcl
source $platform/library.tcl
source $::env(DESIGN_CONFIG)

proc step {name} {
  puts "==== $name"
}

# Read the library
step read
itsal::read_library $platform
read_liberty $platform/lib/itsal_typ_0p80V_25C.lib
read_verilog $::env(VERILOG)
link_design $::env(DESIGN)

# Make rows and tracks on the template grid
step floorplan
initialize_floorplan -die_area $itsal::die_area -core_area $itsal::core_area -site $itsal::site
itsal::make_template_tracks

# Place taps and end cells
step tapcell
source $platform/tapcell.tcl

# Fix the row-end cases
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]
foreach {name x y orient} $itsal::fixed {
  set inst [$block findInst $name]
  if {$inst == "NULL"} {
    error "fixed instance $name is not in the netlist"
  }
  $inst setOrient $orient
  $inst setLocation [expr {round($x * $units)}] [expr {round($y * $units)}]
  $inst setPlacementStatus FIRM
}

# Draw supplies and bias stripes
step pdn
source $platform/pdn.tcl
source $platform/bias_grid.tcl

# Freeze the netlist as written, after the supplies are connected
set_dont_touch [get_cells *]
set_dont_touch [get_nets *]

# Place pins and cells
step place
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density 0.6
detailed_placement
filler_placement {itsal_fill_4 itsal_fill_2 itsal_fill_1}
check_placement -verbose

# Route
step route
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $results/route_drc.rpt

# Write the results
step write
write_db $results/6_final.odb
write_def $results/6_final.def
write_verilog $results/6_final.v
