VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO c2cv_1
  CLASS CORE ;
  FOREIGN c2cv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.344500 ;
    PORT
      LAYER Metal1 ;
        RECT 3.165 1.540 3.895 2.340 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.344500 ;
    PORT
      LAYER Metal1 ;
        RECT 2.415 1.540 2.985 2.340 ;
    END
  END B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.237900 ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 2.370 0.585 3.160 ;
        RECT 0.180 2.210 1.895 2.370 ;
        RECT 0.180 2.100 0.585 2.210 ;
        RECT 0.180 1.580 0.340 2.100 ;
        RECT 0.180 1.420 1.895 1.580 ;
        RECT 0.180 0.720 0.585 1.420 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 0.765 2.550 0.925 3.560 ;
        RECT 3.095 2.900 3.255 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.765 0.220 0.925 1.240 ;
        RECT 3.095 0.220 3.255 0.980 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.435 3.180 2.915 3.340 ;
        RECT 1.435 2.900 1.595 3.180 ;
        RECT 2.075 1.920 2.235 3.000 ;
        RECT 2.755 2.720 2.915 3.180 ;
        RECT 3.735 2.720 3.895 3.160 ;
        RECT 2.755 2.560 3.895 2.720 ;
        RECT 0.530 1.760 2.235 1.920 ;
        RECT 1.435 0.600 1.595 0.980 ;
        RECT 2.075 0.780 2.235 1.760 ;
        RECT 2.755 1.160 3.895 1.320 ;
        RECT 2.755 0.600 2.915 1.160 ;
        RECT 3.735 0.720 3.895 1.160 ;
        RECT 1.435 0.440 2.915 0.600 ;
  END
END c2cv_1
END LIBRARY

