# ----------------------------------------------------------------------
# lef_landing_origin.lef    abstract whose ORIGIN is 1 nm off
# ----------------------------------------------------------------------
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO landing_origin
  CLASS CORE ;
  FOREIGN landing_origin ;
  ORIGIN 0.001 0.000 ;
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
END landing_origin
END LIBRARY
