# ----------------------------------------------------------------------
# lef_landing_short.lef    pins 5 nm short of a Via1 landing
# ----------------------------------------------------------------------
# A is short in x and B in y of the 0.29 by 0.21 um landing, C in x and
# D in y of the 0.21 by 0.29 um one.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO landing_short
  CLASS CORE ;
  FOREIGN landing_short ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.340 1.575 0.625 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.105 1.780 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.535 1.540 1.825 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.540 2.025 1.825 ;
    END
  END D
END landing_short
END LIBRARY
