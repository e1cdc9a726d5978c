# Macro without SIZE
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO access_no_size
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE itsal_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 1.535 0.825 1.825 ;
    END
  END A
END access_no_size

END LIBRARY
