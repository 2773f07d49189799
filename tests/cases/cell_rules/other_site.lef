# A cell on another site, which the check does not judge
VERSION 5.7 ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MACRO CASE
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
  SITE OtherSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.3 1.2 0.51 1.52 ;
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
END CASE

END LIBRARY
