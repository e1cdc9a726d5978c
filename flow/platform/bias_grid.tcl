# ITSAL bias stripes

namespace eval itsal {

  proc um {value} {
    return [expr {round($value * [[ord::get_db_block] getDbUnitsPerMicron])}]
  }

  # Make a Via2 no taller than the stripe, because Via2_XX stands 5 nm beyond it and comes 0.205 from the
  # source-coupled cells' Metal2 at the edge of the keep-out band
  proc stripe_via {half} {
    set block [ord::get_db_block]
    set via [$block findVia itsal_bias_via2]
    if {$via != "NULL"} { return $via }
    set tech [[ord::get_db] getTech]
    set via [odb::dbVia_create $block itsal_bias_via2]
    set cut [um 0.095]
    set end [expr {$cut + [um 0.05]}]
    odb::dbBox_create $via [$tech findLayer Metal2] -$end -$half $end $half
    odb::dbBox_create $via [$tech findLayer Via2] -$cut -$cut $cut $cut
    odb::dbBox_create $via [$tech findLayer Metal3] -$end -$half $end $half
    return $via
  }

  # Draw one bias net: a Metal2 stripe on its track in every single row, joined by one Metal4 strap
  proc bias_net {name strap_x} {
    set block [ord::get_db_block]
    set tech [[ord::get_db] getTech]
    set metal2 [$tech findLayer Metal2]
    set metal3 [$tech findLayer Metal3]
    set metal4 [$tech findLayer Metal4]
    set via3 [$tech findVia Via3_YY]

    # Take the net that the bias cell drives, and make it special so that the router keeps off it
    set net [$block findNet $name]
    if {$net == "NULL"} {
      error "the netlist has no bias net $name"
    }
    $net setSpecial
    $net setSigType ANALOG
    set wire [odb::dbSWire_create $net ROUTED]

    set half [expr {[um $::itsal::bias_width] / 2}]
    set via2 [stripe_via $half]
    set x [um $strap_x]
    set strap_half [expr {[um $::itsal::bias_strap_width] / 2}]
    set patch_x [um 0.30]
    set patch_y [um 0.15]
    set low ""
    set high ""

    # Run the stripe along each single row, mirrored in flipped rows; the double rows lie over the same tracks
    foreach row [$block getRows] {
      if {[[$row getSite] getName] != $::itsal::site} { continue }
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
      if {$high == "" || $y > $high} { set high $y }
    }

    # Join the stripes with the strap from the lowest to the highest
    odb::dbSBox_create $wire $metal4 [expr {$x - $strap_half}] [expr {$low - $patch_y}] \
      [expr {$x + $strap_half}] [expr {$high + $patch_y}] STRIPE
  }
}

foreach {name x} $::itsal::bias_straps {
  itsal::bias_net $name $x
}
