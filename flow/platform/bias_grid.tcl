# ITSAL bias stripes

namespace eval itsal {

  proc um {value} {
    return [expr {round($value * [[ord::get_db_block] getDbUnitsPerMicron])}]
  }

  # Draw one bias net: a Metal2 stripe on its track in every row, one Metal4 strap, one pin
  proc bias_net {name strap_x} {
    set block [ord::get_db_block]
    set tech [[ord::get_db] getTech]
    set metal2 [$tech findLayer Metal2]
    set metal3 [$tech findLayer Metal3]
    set metal4 [$tech findLayer Metal4]
    set via2 [$tech findVia Via2_XX]
    set via3 [$tech findVia Via3_YY]

    # Make the net special so that the router keeps off it
    set net [$block findNet $name]
    if {$net == "NULL"} {
      set net [odb::dbNet_create $block $name]
    }
    $net setSpecial
    $net setSigType ANALOG
    set wire [odb::dbSWire_create $net ROUTED]

    set half [expr {[um $::itsal::bias_width] / 2}]
    set x [um $strap_x]
    set strap_half [expr {[um $::itsal::bias_strap_width] / 2}]
    set patch_x [um 0.30]
    set patch_y [um 0.15]
    set low ""

    # Run the stripe along each row, mirrored in flipped rows
    foreach row [$block getRows] {
      set box [$row getBBox]
      set offset [dict get $::itsal::bias_tracks $name]
      if {[$row getOrient] == "MX"} {
        set offset [expr {$::itsal::row_height - $offset}]
      }
      set y [expr {[$box yMin] + [um $offset]}]
      odb::dbSBox_create $wire $metal2 [$box xMin] [expr {$y - $half}] [$box xMax] [expr {$y + $half}] STRIPE

      # Drop to the strap through a Metal3 patch big enough for its minimum area
      odb::dbSBox_create $wire $via2 $x $y STRIPE
      odb::dbSBox_create $wire $metal3 [expr {$x - $patch_x}] [expr {$y - $patch_y}] \
        [expr {$x + $patch_x}] [expr {$y + $patch_y}] STRIPE
      odb::dbSBox_create $wire $via3 $x $y STRIPE
      if {$low == "" || $y < $low} { set low $y }
    }

    # Run the strap to the top edge of the die and pin it there
    set die [$block getDieArea]
    set top [$die yMax]
    odb::dbSBox_create $wire $metal4 [expr {$x - $strap_half}] [expr {$low - $patch_y}] \
      [expr {$x + $strap_half}] $top STRIPE
    set term [$block findBTerm $name]
    if {$term == "NULL"} {
      set term [odb::dbBTerm_create $net $name]
    }
    $term setIoType INPUT
    $term setSigType ANALOG
    set pin [odb::dbBPin_create $term]
    odb::dbBox_create $pin $metal4 [expr {$x - $strap_half}] [expr {$top - [um 1.0]}] \
      [expr {$x + $strap_half}] $top
    $pin setPlacementStatus FIRM
  }
}

foreach {name x} $::itsal::bias_straps {
  itsal::bias_net $name $x
}
