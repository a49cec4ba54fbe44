# ----------------------------------------------------------------------
# lef_landing_power.lef    power, ground, clock and untyped pins
# ----------------------------------------------------------------------
# VDD and VSS cover landings and are left out. A is a SIGNAL pin, CLK a
# CLOCK pin and B has no USE line, so all three are reported.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO landing_power
  CLASS CORE ;
  FOREIGN landing_power ;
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
  PIN CLK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.105 1.785 ;
    END
  END CLK
  PIN B
    DIRECTION INPUT ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.575 1.585 1.785 ;
    END
  END B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 2.400 4.000 ;
        RECT 0.240 2.300 0.720 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 2.400 0.220 ;
        RECT 0.240 0.220 0.720 1.100 ;
    END
  END VSS
END landing_power
END LIBRARY
