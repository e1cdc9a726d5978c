# Floorplan of the every-cell block

namespace eval itsal {
  # Keep the core on the site and track grids: x margins in whole sites, y in whole rows
  variable die_area {0 0 192.00 37.80}
  variable core_area {4.80 3.78 187.20 34.02}

  variable strap_pitch_x 9.60
  variable strap_offset_x 2.16
  variable strap_pitch_y 7.56
  variable strap_offset_y 1.89
  # Keep the bias straps between the VDD strap at 11.76 and the VSS strap at 16.56
  variable bias_strap_width 0.40
  variable bias_straps {VBN 13.68 VBP 14.64}

  # Put shared-edge cells against the end cells, the inverter turned so its shared edge faces the row end
  variable fixed {
    u_end_mux 5.76 3.78 R0
    u_end_inv 184.80 7.56 R180
  }

  # Line up the double-height cells from the left end cell of the upper two double rows, one tap apart
  variable double_rows {
    2 {u_bias u_scl_buf}
    3 {u_scl_sd u_scl_db}
  }
}
