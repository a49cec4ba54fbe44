# ----------------------------------------------------------------------
# lef_truncated.lef    c2wf_1 abstract that ends inside pin Z
# ----------------------------------------------------------------------
# A test case for tests/lef.test, made from the LEF that make lib wrote
# for c2wf_1 and cut off after the last RECT of pin Z.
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
