VERSION 5.7 ;

MACRO PAIR_BA
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SITE CoreSite ;
END PAIR_BA

END LIBRARY
