VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO c2wf_2
  CLASS CORE ;
  FOREIGN c2wf_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.267800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.740 0.585 1.825 ;
        RECT 0.300 1.580 0.585 1.740 ;
        RECT 0.315 1.535 0.585 1.580 ;
        RECT 0.315 1.295 0.525 1.535 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.267800 ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.740 1.065 1.825 ;
        RECT 0.780 1.535 1.065 1.740 ;
        RECT 0.780 1.105 0.945 1.535 ;
        RECT 0.735 0.815 0.945 1.105 ;
    END
  END B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.099200 ;
    ANTENNADIFFAREA 0.706800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.775 2.130 2.065 2.205 ;
        RECT 3.000 2.130 3.160 3.180 ;
        RECT 1.640 1.970 3.160 2.130 ;
        RECT 3.000 1.545 3.160 1.970 ;
        RECT 3.000 1.335 3.505 1.545 ;
        RECT 3.000 0.520 3.160 1.335 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.320 4.000 ;
        RECT 0.180 2.100 0.340 3.560 ;
        RECT 1.910 2.920 2.070 3.560 ;
        RECT 2.455 2.310 2.615 3.560 ;
        RECT 3.510 2.100 3.670 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 0.220 0.340 1.115 ;
        RECT 2.490 0.220 2.650 1.220 ;
        RECT 3.510 0.220 3.670 1.155 ;
        RECT 0.000 -0.220 4.320 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.245 1.740 1.405 3.180 ;
        RECT 2.660 1.740 2.820 1.790 ;
        RECT 1.245 1.580 2.820 1.740 ;
        RECT 1.245 0.520 1.405 1.580 ;
        RECT 2.660 1.530 2.820 1.580 ;
  END
END c2wf_2
END LIBRARY

