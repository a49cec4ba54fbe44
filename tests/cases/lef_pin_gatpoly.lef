# ----------------------------------------------------------------------
# lef_pin_gatpoly.lef    c2wf_1 abstract with GatPoly under pin A
# ----------------------------------------------------------------------
# A test case for tests/lef.test, made from the LEF that make lib wrote
# for c2wf_1. Pin A also holds the GatPoly of its gates, as Magic writes
# it without -nomaster.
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
      LAYER GatPoly ;
        RECT 0.510 3.200 0.640 3.380 ;
        RECT 0.510 1.610 0.640 2.360 ;
        RECT 0.340 1.310 0.640 1.610 ;
        RECT 0.510 1.140 0.640 1.310 ;
        RECT 0.510 0.320 0.640 0.500 ;
      LAYER Metal1 ;
        RECT 0.220 1.330 0.570 2.200 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.192400 ;
    PORT
      LAYER Metal1 ;
        RECT 0.770 1.330 1.050 2.200 ;
    END
  END B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.239400 ;
    ANTENNADIFFAREA 0.632400 ;
    PORT
      LAYER Metal1 ;
        RECT 2.620 1.930 2.920 3.180 ;
        RECT 1.620 1.770 2.920 1.930 ;
        RECT 2.620 0.520 2.920 1.770 ;
    END
  END Z
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.360 4.000 ;
        RECT 0.240 2.380 0.400 3.560 ;
        RECT 2.110 2.110 2.270 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 0.220 0.400 1.120 ;
        RECT 2.110 0.220 2.270 1.150 ;
        RECT 0.000 -0.220 3.360 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.230 1.590 1.390 3.180 ;
        RECT 1.230 1.330 2.440 1.590 ;
        RECT 1.230 0.520 1.390 1.330 ;
  END
END c2wf_1
END LIBRARY

