# ----------------------------------------------------------------------
# lef_landing_abutting.lef    landings across two abutting rectangles
# ----------------------------------------------------------------------
# A is split at x = 0.48 um and B is a T whose bar starts at y = 1.70 um.
# C is split as A with a 5 nm gap, so it holds no landing.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO landing_abutting
  CLASS CORE ;
  FOREIGN landing_abutting ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.480 1.785 ;
        RECT 0.480 1.575 0.625 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.535 2.025 1.700 ;
        RECT 1.560 1.700 2.280 1.825 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 0.960 1.785 ;
        RECT 0.965 1.575 1.105 1.785 ;
    END
  END C
END landing_abutting
END LIBRARY
