# Cell LEF of a double-height cell of 12 sites
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO TBUF_X8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TBUF_X8 0 0 ;
  SIZE 5.76 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ixsel_DoubleSite ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.27 0.92 1.43 2.48 ;
    END
  END Y
END TBUF_X8

END LIBRARY
