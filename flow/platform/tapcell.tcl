# ITSAL taps and end cells

# Place taps within LU.a and LU.b reach and end every row with the same cell
tapcell -distance $::itsal::tap_distance \
  -tapcell_master itsal_tap_1 -tap_prefix TAP_ \
  -endcap_master itsal_tap_1 -endcap_prefix END_
