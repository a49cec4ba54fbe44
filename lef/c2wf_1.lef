VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO c2wf_1
  CLASS CORE ;
  FOREIGN c2wf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.192400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.275 1.405 0.565 1.545 ;
        RECT 0.275 1.335 0.585 1.405 ;
        RECT 0.375 1.115 0.585 1.335 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.192400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.735 1.775 0.945 2.065 ;
        RECT 0.780 1.540 0.945 1.775 ;
        RECT 0.780 1.405 1.040 1.540 ;
        RECT 0.780 1.380 1.065 1.405 ;
        RECT 0.855 1.115 1.065 1.380 ;
    END
  END B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.239400 ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 1.955 1.930 2.245 2.025 ;
        RECT 2.710 1.930 2.870 3.180 ;
        RECT 1.710 1.770 2.870 1.930 ;
        RECT 2.710 1.365 2.870 1.770 ;
        RECT 2.710 1.155 3.025 1.365 ;
        RECT 2.710 0.520 2.870 1.155 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.360 4.000 ;
        RECT 0.180 2.380 0.340 3.560 ;
        RECT 2.200 2.205 2.360 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 0.220 0.340 0.935 ;
        RECT 2.200 0.220 2.360 1.150 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.245 1.540 1.405 3.180 ;
        RECT 2.370 1.540 2.530 1.590 ;
        RECT 1.245 1.380 2.530 1.540 ;
        RECT 1.245 0.520 1.405 1.380 ;
        RECT 2.370 1.330 2.530 1.380 ;
  END
END c2wf_1
END LIBRARY

