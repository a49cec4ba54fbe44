VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO c2asp_1
  CLASS CORE ;
  FOREIGN c2asp_1 ;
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
        RECT 0.335 2.025 0.625 2.205 ;
        RECT 0.275 2.020 0.625 2.025 ;
        RECT 0.910 2.020 1.070 2.070 ;
        RECT 0.275 1.860 1.070 2.020 ;
        RECT 0.275 1.815 0.565 1.860 ;
        RECT 0.910 1.810 1.070 1.860 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.083200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.910 1.545 1.070 1.590 ;
        RECT 0.695 1.335 1.070 1.545 ;
        RECT 0.855 1.115 1.070 1.335 ;
    END
  END B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.228000 ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 1.955 1.930 2.245 2.025 ;
        RECT 3.200 1.930 3.360 3.180 ;
        RECT 1.920 1.770 3.360 1.930 ;
        RECT 3.200 1.365 3.360 1.770 ;
        RECT 3.200 1.155 3.505 1.365 ;
        RECT 3.200 0.520 3.360 1.155 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
        RECT 0.735 2.385 0.895 3.560 ;
        RECT 2.690 2.110 2.850 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 0.220 0.340 1.120 ;
        RECT 2.690 0.220 2.850 1.150 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.250 1.540 1.410 3.180 ;
        RECT 2.860 1.540 3.020 1.590 ;
        RECT 1.250 1.380 3.020 1.540 ;
        RECT 1.250 0.520 1.410 1.380 ;
        RECT 2.860 1.330 3.020 1.380 ;
  END
END c2asp_1
END LIBRARY

