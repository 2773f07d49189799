# A double-height cell whose pin A is two pieces of Metal1 joined on Metal2 in its PORT: fails
VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO CASE
  CLASS CORE ;
  SIZE 1.44 BY 7.56 ;
  SITE ixsel_DoubleSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 5.2 0.51 5.52 ;
        RECT 0.3 1.2 0.51 1.52 ;
      LAYER Metal2 ;
        RECT 0.31 1.26 0.5 5.46 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.44 4 ;
    END
  END VDD
  OBS
    LAYER Metal1 ;
      RECT 0.6 1.2 0.81 1.52 ;
      RECT 0.6 5.6 0.81 5.92 ;
    LAYER Metal2 ;
      RECT 0.6 1.26 0.8 5.86 ;
  END
END CASE

END LIBRARY
