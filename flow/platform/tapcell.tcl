# ITSAL taps and end cells

# Place taps within LU.a and LU.b reach and end every row with the same cell
tapcell -distance $::itsal::tap_distance \
  -tapcell_master itsal_tap_1 -tap_prefix TAP_ \
  -endcap_master itsal_tap_1 -endcap_prefix END_

namespace eval itsal {

  # Return the instance that overlaps a box in the block, or NULL
  proc overlapping {block x0 y0 x1 y1} {
    foreach inst [$block getInsts] {
      if {![$inst isPlaced]} { continue }
      set box [$inst getBBox]
      if {[$box xMin] < $x1 && [$box xMax] > $x0 && [$box yMin] < $y1 && [$box yMax] > $y0} {
        return $inst
      }
    }
    return NULL
  }

  # Put a tap against both sides of every double-height cell in both of its rows. The cells carry no tie,
  # and tapcell works on the single rows only and leaves out every tap that a fixed cell covers.
  proc tap_double_cells {} {
    variable double_site
    set block [ord::get_db_block]
    set master [[ord::get_db] findMaster itsal_tap_1]
    set width [$master getWidth]
    set height [$master getHeight]
    set count 0

    # Find each single row by its y
    foreach row [$block getRows] {
      if {[[$row getSite] getName] != $double_site} {
        set rows([lindex [$row getOrigin] 1]) $row
      }
    }

    # Skip a side that tapcell already tapped, and refuse one that something else fills
    foreach inst [$block getInsts] {
      set site [[$inst getMaster] getSite]
      if {$site == "NULL" || [$site getName] != $double_site} { continue }
      set box [$inst getBBox]
      foreach y [list [$box yMin] [expr {[$box yMin] + $height}]] {
        foreach x [list [expr {[$box xMin] - $width}] [$box xMax]] {
          set other [overlapping $block $x $y [expr {$x + $width}] [expr {$y + $height}]]
          if {$other != "NULL"} {
            if {[[$other getMaster] getName] == "itsal_tap_1"} { continue }
            error "no room for a tap beside [$inst getName]: [$other getName] is there"
          }
          if {![info exists rows($y)]} {
            error "no single row at the side of [$inst getName]"
          }
          set row_box [$rows($y) getBBox]
          if {$x < [$row_box xMin] || $x + $width > [$row_box xMax]} {
            error "no room for a tap beside [$inst getName] at the row end"
          }
          set tap [odb::dbInst_create $block $master TAP_DOUBLE_$count]
          $tap setOrient [$rows($y) getOrient]
          $tap setLocation $x $y
          $tap setPlacementStatus FIRM
          incr count
        }
      }
    }
    puts "tapcell: $count taps beside double-height cells"
  }
}

itsal::tap_double_cells
