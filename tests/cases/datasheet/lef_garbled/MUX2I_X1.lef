# Cell LEF whose SIZE statement has lost its width
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO MUX2I_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN MUX2I_X1 0 0 ;
  SIZE BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END MUX2I_X1

END LIBRARY
