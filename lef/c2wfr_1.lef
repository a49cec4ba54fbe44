VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO c2wfr_1
  CLASS CORE ;
  FOREIGN c2wfr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.192400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.880 1.405 1.140 1.540 ;
        RECT 0.855 1.380 1.140 1.405 ;
        RECT 0.855 1.115 1.065 1.380 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.192400 ;
    PORT
      LAYER Metal1 ;
        RECT 1.410 1.540 1.570 1.590 ;
        RECT 1.335 1.115 1.570 1.540 ;
    END
  END B
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.275 1.540 0.565 1.545 ;
        RECT 0.275 1.380 0.645 1.540 ;
        RECT 0.275 1.335 0.585 1.380 ;
        RECT 0.375 1.115 0.585 1.335 ;
    END
  END RESET_B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.239400 ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 2.375 1.540 2.665 1.545 ;
        RECT 3.140 1.540 3.300 3.180 ;
        RECT 2.140 1.380 3.300 1.540 ;
        RECT 2.295 1.335 2.665 1.380 ;
        RECT 2.295 1.115 2.505 1.335 ;
        RECT 3.140 0.520 3.300 1.380 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 0.710 2.220 0.870 3.560 ;
        RECT 2.630 2.160 2.790 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 0.220 0.340 0.935 ;
        RECT 2.630 0.220 2.790 0.935 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.180 1.930 0.340 3.180 ;
        RECT 1.750 1.930 1.910 3.180 ;
        RECT 2.800 1.930 2.960 1.980 ;
        RECT 0.180 1.770 2.960 1.930 ;
        RECT 1.750 0.520 1.910 1.770 ;
        RECT 2.800 1.720 2.960 1.770 ;
  END
END c2wfr_1
END LIBRARY

