VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 10000 ) ;
COMPONENTS 4 ;
    - END_0 itsal_tap_1 + FIXED ( 0 0 ) N ;
    - u_inv itsal_inv_1 + PLACED ( 960 0 ) N ;
    - u_mux itsal_mux2_sd_1 + PLACED ( 2400 0 ) N ;
    - FILLER_0_1 itsal_fill_2 + PLACED ( 7680 0 ) N ;
END COMPONENTS
END DESIGN
