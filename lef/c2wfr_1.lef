VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO c2wfr_1
  CLASS CORE ;
  FOREIGN c2wfr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.218400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.740 0.625 1.785 ;
        RECT 0.300 1.580 0.625 1.740 ;
        RECT 0.315 1.575 0.625 1.580 ;
        RECT 0.315 1.295 0.525 1.575 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.218400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.830 1.065 0.990 1.790 ;
        RECT 0.695 0.945 0.990 1.065 ;
        RECT 0.695 0.855 1.105 0.945 ;
        RECT 0.815 0.735 1.105 0.855 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.211900 ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 2.205 1.785 2.545 ;
        RECT 1.540 1.970 2.065 2.205 ;
        RECT 1.540 1.920 1.700 1.970 ;
    END
  END RESET_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.335000 ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 2.130 3.025 2.205 ;
        RECT 3.670 2.130 3.830 3.180 ;
        RECT 2.670 1.970 3.830 2.130 ;
        RECT 3.670 1.065 3.830 1.970 ;
        RECT 3.635 0.855 3.925 1.065 ;
        RECT 3.670 0.520 3.830 0.855 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 0.180 2.380 0.340 3.560 ;
        RECT 1.740 2.920 1.900 3.560 ;
        RECT 3.160 2.385 3.320 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 0.220 0.340 1.115 ;
        RECT 3.160 0.220 3.320 1.220 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.170 1.740 1.330 3.180 ;
        RECT 2.310 1.740 2.470 3.180 ;
        RECT 3.330 1.740 3.490 1.790 ;
        RECT 1.170 1.580 3.490 1.740 ;
        RECT 1.725 0.520 1.885 1.580 ;
        RECT 3.330 1.530 3.490 1.580 ;
  END
END c2wfr_1
END LIBRARY

