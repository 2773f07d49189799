# Cell LEF with a size of 8 sites
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO MUX2I_X1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN MUX2I_X1 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
END MUX2I_X1

END LIBRARY
