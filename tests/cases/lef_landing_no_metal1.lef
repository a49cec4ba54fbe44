# ----------------------------------------------------------------------
# lef_landing_no_metal1.lef    signal pins with no Metal1 rectangle
# ----------------------------------------------------------------------
# A has a Metal2 rectangle only and B a port with no rectangle. The OBS
# Metal1 under both belongs to no pin.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO landing_no_metal1
  CLASS CORE ;
  FOREIGN landing_no_metal1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.240 1.200 0.720 2.200 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
    END
  END B
  OBS
      LAYER Metal1 ;
        RECT 0.240 1.200 2.160 2.200 ;
  END
END landing_no_metal1
END LIBRARY
