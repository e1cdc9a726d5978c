# ITSAL block flow

set platform $::env(PLATFORM_DIR)
set results $::env(RESULTS_DIR)
source $platform/template.tcl
source $platform/library.tcl
source $::env(DESIGN_CONFIG)

proc step {name} {
  puts "==== $name"
}

# Read the library; the bias cell has no Liberty, so it links from its LEF without timing
step read
itsal::read_library $platform
read_liberty $platform/lib/itsal_typ_0p80V_25C.lib
read_verilog $::env(VERILOG)
link_design $::env(DESIGN)

# Make single rows, double rows over each N row and the FS row above it, and the template's tracks
step floorplan
initialize_floorplan -die_area $itsal::die_area -core_area $itsal::core_area -site $itsal::site \
  -additional_sites $itsal::double_site
itsal::make_template_tracks
set block [ord::get_db_block]
set units [$block getDbUnitsPerMicron]

# Fix the double-height cells along their double rows before the taps, which keep off them
set double_rows [lsort -command {apply {{a b} {expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}}}} \
  [lmap row [$block getRows] {
    expr {[[$row getSite] getName] == $itsal::double_site ? $row : [continue]}
  }]]
set tap_width [[[ord::get_db] findMaster itsal_tap_1] getWidth]
foreach {index names} $itsal::double_rows {
  set row [lindex $double_rows $index]
  if {$row == ""} {
    error "the floorplan has no double row $index"
  }
  set box [$row getBBox]
  set x [expr {[$box xMin] + $tap_width}]
  foreach name $names {
    set inst [$block findInst $name]
    if {$inst == "NULL"} {
      error "double-height instance $name is not in the netlist"
    }
    set width [[$inst getMaster] getWidth]
    if {$x + $width + $tap_width > [$box xMax]} {
      error "$name does not fit in double row $index with a tap on each side"
    }
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$box yMin]
    $inst setPlacementStatus FIRM
    set x [expr {$x + $width + $tap_width}]
  }
}

# Place taps and end cells
step tapcell
source $platform/tapcell.tcl

# Fix the row-end cases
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
# The netlist is a few cells beside a wide fixed bias cell, where Nesterov placement diverges;
# the initial placement is enough for the detailed placer
global_placement -skip_nesterov_place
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
