# DOUBLE_standin.lef: a stand-in TBUF_X8 for the routability test, with the pins and rails of the double-height template and two Metal2 crossings of the middle VDD rail under OBS
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO TBUF_X8
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN TBUF_X8 0 0 ;
  SIZE 5.76 BY 7.56 ;
  SYMMETRY X Y ;
  SITE ixsel_DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.37 5.3 1.69 5.46 ;
        RECT 0.37 5.3 0.53 6.3 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.65 6.1 4.25 6.26 ;
        RECT 4.09 5.1 4.25 6.26 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.85 1.5 5.25 1.66 ;
        RECT 5.09 0.6 5.25 2.6 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0 7.34 5.76 7.78 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 2.14 3.2 2.34 4.4 ;
      RECT 3.58 3.2 3.78 4.4 ;
  END
END TBUF_X8

END LIBRARY
