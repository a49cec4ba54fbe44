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
        RECT 3.565 1.975 3.945 2.245 ;
        RECT 3.515 1.815 3.945 1.975 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.344500 ;
    PORT
      LAYER Metal1 ;
        RECT 2.515 2.025 3.025 2.205 ;
        RECT 2.515 1.815 3.085 2.025 ;
        RECT 2.515 1.765 2.675 1.815 ;
    END
  END B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.237900 ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 2.370 0.340 3.160 ;
        RECT 0.855 2.370 1.065 2.665 ;
        RECT 0.180 2.210 1.965 2.370 ;
        RECT 0.180 1.580 0.340 2.210 ;
        RECT 0.180 1.420 1.965 1.580 ;
        RECT 0.180 1.335 0.565 1.420 ;
        RECT 0.180 0.720 0.340 1.335 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 0.765 2.845 0.925 3.560 ;
        RECT 3.245 2.900 3.405 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.765 0.220 0.925 1.240 ;
        RECT 3.245 0.220 3.405 0.980 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.435 3.180 3.065 3.340 ;
        RECT 1.435 2.550 1.595 3.180 ;
        RECT 2.145 1.920 2.305 3.000 ;
        RECT 2.905 2.720 3.065 3.180 ;
        RECT 3.885 2.720 4.045 3.160 ;
        RECT 2.905 2.560 4.045 2.720 ;
        RECT 3.885 2.530 4.045 2.560 ;
        RECT 0.530 1.760 2.305 1.920 ;
        RECT 1.435 0.600 1.595 1.240 ;
        RECT 2.145 0.780 2.305 1.760 ;
        RECT 2.905 1.160 4.045 1.320 ;
        RECT 2.905 0.600 3.065 1.160 ;
        RECT 3.885 0.720 4.045 1.160 ;
        RECT 1.435 0.440 3.065 0.600 ;
  END
END c2cv_1
END LIBRARY

