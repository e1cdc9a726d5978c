# Pin access of every cell

set platform $::env(PLATFORM_DIR)
set results $::env(RESULTS_DIR)
source $platform/template.tcl
source $platform/library.tcl

# Read the library
itsal::read_library $platform

# Make one instance of every cell with a signal pin, each pin on a net and port of its own
set db [ord::get_db]
set chip [odb::dbChip_create $db [$db getTech]]
set block [odb::dbBlock_create $chip access_probe]
set units [$block getDbUnitsPerMicron]
set gap [expr {round(4 * $itsal::site_width * $units)}]
set x $gap
set instances {}
foreach lib [$db getLibs] {
  foreach master [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} [$lib getMasters]] {
    set signals [lmap mterm [$master getMTerms] {
      expr {[$mterm getSigType] == "SIGNAL" ? $mterm : [continue]}
    }]
    if {$signals == {}} { continue }
    set inst [odb::dbInst_create $block $master u_[$master getName]]
    foreach mterm $signals {
      set name "[$master getName]_[$mterm getName]"
      set net [odb::dbNet_create $block $name]
      [$inst findITerm [$mterm getName]] connect $net
      odb::dbBTerm_create $net $name
    }
    lappend instances $inst $x
    incr x [expr {[$master getWidth] + $gap}]
  }
}

# Place each cell alone and unflipped in one row, so every pin has one context
set width $x
set height [expr {round($itsal::row_height * $units)}]
$block setDieArea [odb::new_Rect 0 0 $width [expr {3 * $height}]]
foreach lib [$db getLibs] {
  set found [$lib findSite $itsal::site]
  if {$found != "NULL"} { set site $found }
}
odb::dbRow_create $block probe_row $site 0 $height R0 HORIZONTAL \
  [expr {$width / round($itsal::site_width * $units)}] [expr {round($itsal::site_width * $units)}]
itsal::make_template_tracks
foreach {inst x} $instances {
  $inst setOrient R0
  $inst setLocation $x $height
  $inst setPlacementStatus FIRM
}
place_pins -hor_layers Metal3 -ver_layers Metal2

# Generate the access points
set_routing_layers -signal Metal2-Metal5
pin_access

proc on_grid {value offset pitch} {
  set steps [expr {($value - $offset) / $pitch}]
  return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Count the points of each pin, those on a track crossing and those on the template's access rows
set total {}
set grid {}
set rows {}
# A double-height cell's upper row is flipped, so its rows mirror about the middle rail
set access_rows {}
foreach y $itsal::pin_via_y {
  lappend access_rows [expr {round($y * $units)}] [expr {round((2 * $itsal::row_height - $y) * $units)}]
}
foreach point [$block getAccessPoints] {
  set mpin [$point getMPin]
  if {$mpin == "NULL"} { continue }
  set key "[[$mpin getMaster] getName],[[$mpin getMTerm] getName]"
  lassign [$point getPoint] x y
  set x [expr {double($x) / $units}]
  set y [expr {double($y) / $units}]
  dict incr total $key
  set crossing [expr {[on_grid $x {*}[itsal::track_grid Metal2]] && [on_grid $y {*}[itsal::track_grid Metal1]]}]
  dict incr grid $key $crossing
  dict incr rows $key [expr {$crossing && [lsearch -exact $access_rows [expr {round($y * $units)}]] >= 0}]
}

# Write every signal pin, a pin with no point included
set report [open $results/pin_access.csv w]
puts $report "cell,pin,openroad_points,openroad_on_grid,openroad_access_rows"
foreach {inst x} $instances {
  set master [$inst getMaster]
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] != "SIGNAL"} { continue }
    set key "[$master getName],[$mterm getName]"
    set points [expr {[dict exists $total $key] ? [dict get $total $key] : 0}]
    set on_grid [expr {[dict exists $grid $key] ? [dict get $grid $key] : 0}]
    set in_rows [expr {[dict exists $rows $key] ? [dict get $rows $key] : 0}]
    puts $report "$key,$points,$on_grid,$in_rows"
    puts "pin_access: $key $points points, $on_grid on the track grid, $in_rows on the access rows"
  }
}
close $report
