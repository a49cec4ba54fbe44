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
    ANTENNAGATEAREA 0.348400 ;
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
        RECT 3.610 2.130 3.770 3.180 ;
        RECT 2.610 1.970 3.770 2.130 ;
        RECT 3.610 1.545 3.770 1.970 ;
        RECT 3.610 1.335 3.925 1.545 ;
        RECT 3.610 0.520 3.770 1.335 ;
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
        RECT 1.710 2.725 1.870 3.560 ;
        RECT 3.100 2.385 3.260 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 0.220 0.340 1.115 ;
        RECT 3.100 0.220 3.260 1.220 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.170 1.740 1.330 3.180 ;
        RECT 2.250 1.740 2.410 3.180 ;
        RECT 3.270 1.740 3.430 1.790 ;
        RECT 1.170 1.580 3.430 1.740 ;
        RECT 1.710 0.520 1.870 1.580 ;
        RECT 3.270 1.530 3.430 1.580 ;
  END
END c2wfr_1
END LIBRARY

