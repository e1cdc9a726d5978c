# ITSAL library and tracks

namespace eval itsal {

  # Read the technology, the site and every cell
  proc read_library {platform} {
    read_lef $platform/sg13g2_tech.lef
    read_lef $platform/lef/itsal_site.lef
    foreach lef [lsort [glob $platform/lef/itsal_*.lef]] {
      if {[file tail $lef] != "itsal_site.lef"} {
        read_lef $lef
      }
    }
  }

  # Return the offset and pitch of one layer's tracks
  proc track_grid {name} {
    variable tracks
    foreach track $tracks {
      lassign $track layer direction pitch offset
      if {$layer == $name} { return [list $offset $pitch] }
    }
    error "the template has no tracks on $name"
  }

  # Make the template's tracks, each layer's cross tracks on the other direction's grid
  proc make_template_tracks {} {
    variable tracks
    foreach track $tracks {
      lassign $track layer direction pitch offset
      set grid($direction) [list $offset $pitch]
    }
    foreach track $tracks {
      lassign $track layer direction pitch offset
      if {$direction == "HORIZONTAL"} {
        lassign $grid(VERTICAL) cross_offset cross_pitch
        make_tracks $layer -x_offset $cross_offset -x_pitch $cross_pitch -y_offset $offset -y_pitch $pitch
      } else {
        lassign $grid(HORIZONTAL) cross_offset cross_pitch
        make_tracks $layer -x_offset $offset -x_pitch $pitch -y_offset $cross_offset -y_pitch $cross_pitch
      }
    }
  }
}
