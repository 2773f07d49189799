# TBUF_X8.lef: written by ixsel from the cell geometry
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
        RECT 1.095 5.52 1.355 5.68 ;
        RECT 1.145 5.52 1.7 5.68 ;
        RECT 1.345 5.495 1.665 5.705 ;
        RECT 1.54 5.52 1.7 5.94 ;
        RECT 1.54 5.78 2.095 5.94 ;
        RECT 1.935 5.78 2.095 6.2 ;
        RECT 1.935 5.99 2.095 6.25 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.635 5.13 0.795 5.68 ;
        RECT 0.635 5.13 1.305 5.29 ;
        RECT 0.635 5.47 0.795 5.73 ;
        RECT 1.145 4.84 1.305 5.29 ;
        RECT 1.145 4.84 1.445 5 ;
        RECT 1.285 4.33 1.445 5 ;
        RECT 1.285 4.33 2.945 4.49 ;
        RECT 2.785 4.33 2.945 5.29 ;
        RECT 2.785 5.13 3.2 5.29 ;
        RECT 3.04 5.13 3.2 5.68 ;
        RECT 3.04 5.52 3.315 5.68 ;
        RECT 3.155 5.52 3.315 6.2 ;
        RECT 3.155 6.04 3.595 6.2 ;
        RECT 3.385 6.04 3.645 6.2 ;
        RECT 3.41 6.14 3.62 6.46 ;
        RECT 3.435 6.04 3.595 6.59 ;
        RECT 3.435 6.43 3.825 6.59 ;
        RECT 3.665 6.43 3.825 7.01 ;
        RECT 3.665 6.85 4.845 7.01 ;
        RECT 4.685 6.64 4.845 7.01 ;
        RECT 4.685 6.64 4.985 6.8 ;
        RECT 4.825 6.04 4.985 6.8 ;
        RECT 4.825 6.04 5.125 6.2 ;
        RECT 4.915 6.04 5.175 6.2 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.27 0.92 1.43 1.18 ;
        RECT 1.27 1.02 4.49 1.18 ;
        RECT 1.27 2.22 1.43 2.48 ;
        RECT 1.27 2.22 4.49 2.38 ;
        RECT 1.43 0.945 1.445 1.155 ;
        RECT 1.445 0.945 1.765 1.155 ;
        RECT 1.765 0.97 1.78 1.155 ;
        RECT 1.78 0.97 1.94 2.43 ;
        RECT 2.29 0.92 2.45 1.18 ;
        RECT 2.29 2.22 2.45 2.48 ;
        RECT 3.31 0.92 3.47 1.18 ;
        RECT 3.31 2.22 3.47 2.48 ;
        RECT 4.33 0.92 4.49 1.18 ;
        RECT 4.33 2.22 4.49 2.48 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 5.76 4 ;
        RECT 0.76 3.02 0.92 3.78 ;
        RECT 0.775 3.78 0.935 4.54 ;
        RECT 1.78 3.02 1.94 3.78 ;
        RECT 2.8 3.02 2.96 3.78 ;
        RECT 3.295 3.78 3.455 4.54 ;
        RECT 3.82 3.02 3.98 3.78 ;
        RECT 4.315 3.78 4.475 4.54 ;
        RECT 4.84 3.02 5 3.78 ;
        RECT 5.335 3.78 5.495 4.54 ;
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
        RECT 0.76 0 0.92 0.76 ;
        RECT 0.775 6.8 0.935 7.56 ;
        RECT 1.78 0 1.94 0.76 ;
        RECT 2.035 6.8 2.195 7.56 ;
        RECT 2.8 0 2.96 0.76 ;
        RECT 3.295 6.8 3.455 7.56 ;
        RECT 3.82 0 3.98 0.76 ;
        RECT 4.84 0 5 0.76 ;
        RECT 5.335 6.8 5.495 7.56 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.265 5.08 0.425 5.34 ;
      RECT 0.265 5.13 0.425 6.59 ;
      RECT 0.265 6.22 1.075 6.38 ;
      RECT 0.265 6.38 0.425 6.64 ;
      RECT 0.915 6.04 1.075 6.38 ;
      RECT 0.915 6.04 1.19 6.2 ;
      RECT 0.98 6.04 1.24 6.2 ;
      RECT 1.285 6.38 1.445 6.64 ;
      RECT 1.285 6.43 2.945 6.59 ;
      RECT 2.035 5.08 2.195 5.34 ;
      RECT 2.035 5.13 2.48 5.29 ;
      RECT 2.11 5.05 2.32 5.37 ;
      RECT 2.32 5.13 2.48 6.59 ;
      RECT 2.785 6.38 2.945 6.64 ;
      RECT 3.805 5.08 3.965 5.34 ;
      RECT 3.805 5.13 4.985 5.29 ;
      RECT 4.095 6.405 4.415 6.615 ;
      RECT 4.175 5.13 4.335 6.59 ;
      RECT 4.175 6.43 4.475 6.59 ;
      RECT 4.315 6.38 4.475 6.64 ;
      RECT 4.42 1.88 4.68 2.04 ;
      RECT 4.47 1.88 5 2.04 ;
      RECT 4.535 1.36 4.795 1.52 ;
      RECT 4.585 1.36 5 1.52 ;
      RECT 4.76 1.335 5.08 1.545 ;
      RECT 4.76 1.855 5.08 2.065 ;
      RECT 4.825 5.08 4.985 5.34 ;
    LAYER Metal2 ;
      RECT 2.115 1.34 2.315 5.21 ;
      RECT 2.115 1.34 5.02 1.54 ;
      RECT 2.115 5.065 2.315 5.355 ;
      RECT 4.155 3.68 4.355 6.51 ;
      RECT 4.155 3.68 5.02 3.88 ;
      RECT 4.155 6.365 4.355 6.655 ;
      RECT 4.82 1.295 5.02 1.585 ;
      RECT 4.82 1.44 5.02 1.54 ;
      RECT 4.82 1.815 5.02 2.105 ;
      RECT 4.82 1.96 5.02 3.88 ;
  END
END TBUF_X8

END LIBRARY
