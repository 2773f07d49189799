# TINV_X1 stand-in for characteriser tests: size only
MACRO TINV_X1
  SIZE 2.4 BY 3.78 ;
END TINV_X1
