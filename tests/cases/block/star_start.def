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
NETS 2 ;
    - a ( PIN a ) ( u_inv A ) + USE SIGNAL
      + ROUTED Metal3 ( 720 5460 0 ) ( 6960 * )
      NEW Metal1 ( 6960 5460 ) Via1_YY
      NEW Metal2 ( 6960 5460 ) RECT ( -100 0 100 570 )  ;
    - y ( u_inv Y ) ( u_mux A0 ) + USE SIGNAL
      + ROUTED Metal2 ( * 1000 ) ( * 3000 )
      NEW Metal3 ( 1000 3000 ) ( 4000 * ) Via2_YX
      NEW Metal3 ( 4000 3000 ) ( * 2500 ) ;
END NETS
END DESIGN
