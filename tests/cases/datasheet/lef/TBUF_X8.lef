# Cell LEF with a size of 12 double-height sites
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TBUF_X8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TBUF_X8 0 0 ;
  SIZE 5.76 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ixsel_DoubleSite ;
END TBUF_X8

END LIBRARY
