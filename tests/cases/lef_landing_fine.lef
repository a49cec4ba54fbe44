# ----------------------------------------------------------------------
# lef_landing_fine.lef    abstract with a coordinate finer than 1 nm
# ----------------------------------------------------------------------
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO landing_fine
  CLASS CORE ;
  FOREIGN landing_fine ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3351 1.575 0.625 1.785 ;
    END
  END A
END landing_fine
END LIBRARY
