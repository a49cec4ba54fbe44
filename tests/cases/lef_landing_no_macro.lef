# ----------------------------------------------------------------------
# lef_landing_no_macro.lef    abstract that holds no MACRO
# ----------------------------------------------------------------------
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
END LIBRARY
