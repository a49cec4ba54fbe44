# ----------------------------------------------------------------------
# lef_landing_exact.lef    pins that hold one Via1 landing exactly
# ----------------------------------------------------------------------
# A and D hold the 0.29 by 0.21 um landing, B the 0.21 by 0.29 um one.
# C has its corners in the other order, D its values with a trailing 0.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO landing_exact
  CLASS CORE ;
  FOREIGN landing_exact ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.625 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.335 1.535 1.545 1.825 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.105 2.625 0.815 2.415 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.2950 2.4150 1.5850 2.6250 ;
    END
  END D
END landing_exact
END LIBRARY
