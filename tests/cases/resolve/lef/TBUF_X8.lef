VERSION 5.7 ;

MACRO TBUF_X8
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 5.76 BY 7.56 ;
  SITE ixsel_DoubleSite ;
END TBUF_X8

END LIBRARY
