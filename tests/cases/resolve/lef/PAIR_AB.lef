VERSION 5.7 ;

MACRO PAIR_AB
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.40 BY 3.78 ;
  SITE CoreSite ;
END PAIR_AB

END LIBRARY
