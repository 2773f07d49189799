VERSION 5.7 ;

MACRO DBUF
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SITE ixsel_DoubleSite ;
END DBUF

END LIBRARY
