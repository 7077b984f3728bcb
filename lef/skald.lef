# Skald cell abstracts, written by skald.lef from the drawn layout. Do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE SkaldSite
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 5.04 ;
END SkaldSite

MACRO skald_c2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skald_c2 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE SkaldSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 1.115 0.58 3.925 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.74 1.115 3.94 3.925 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.04 2.375 3.33 3.085 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 4.32 5.26 ;
        RECT 0.335 3.13 0.595 4.82 ;
        RECT 2.345 3.49 2.605 4.82 ;
      LAYER Via1 ;
        RECT 0.145 4.945 0.335 5.135 ;
        RECT 0.625 4.945 0.815 5.135 ;
        RECT 1.105 4.945 1.295 5.135 ;
        RECT 1.585 4.945 1.775 5.135 ;
        RECT 2.065 4.945 2.255 5.135 ;
        RECT 2.545 4.945 2.735 5.135 ;
        RECT 3.025 4.945 3.215 5.135 ;
        RECT 3.505 4.945 3.695 5.135 ;
        RECT 3.985 4.945 4.175 5.135 ;
      LAYER Metal2 ;
        RECT -0.1 2.73 0.1 4.84 ;
        RECT -0.1 4.84 4.22 5.24 ;
        RECT 4.22 2.73 4.42 5.24 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.335 0.22 0.595 1.19 ;
        RECT 2.345 0.22 2.605 1.19 ;
      LAYER Via1 ;
        RECT 0.145 -0.095 0.335 0.095 ;
        RECT 0.625 -0.095 0.815 0.095 ;
        RECT 1.105 -0.095 1.295 0.095 ;
        RECT 1.585 -0.095 1.775 0.095 ;
        RECT 2.065 -0.095 2.255 0.095 ;
        RECT 2.545 -0.095 2.735 0.095 ;
        RECT 3.025 -0.095 3.215 0.095 ;
        RECT 3.505 -0.095 3.695 0.095 ;
        RECT 3.985 -0.095 4.175 0.095 ;
      LAYER Metal2 ;
        RECT -0.1 -0.2 4.22 0.2 ;
        RECT -0.1 0.2 0.1 2.31 ;
        RECT 4.22 -0.2 4.42 2.31 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.54 1.97 0.9 2.23 ;
      RECT 1.08 1.55 1.44 1.81 ;
      RECT 1.62 0.59 1.88 2 ;
      RECT 1.62 2 2.6 2.2 ;
      RECT 1.62 2.2 1.88 4.41 ;
      RECT 2.06 1.55 2.32 1.58 ;
      RECT 2.06 1.58 3.055 1.78 ;
      RECT 2.06 1.78 2.32 1.81 ;
      RECT 2.6 1.97 2.86 2.23 ;
      RECT 3.04 2.1 3.33 2.65 ;
      RECT 3.055 0.59 3.315 2.1 ;
      RECT 3.055 2.65 3.315 4.43 ;
    LAYER Metal2 ;
      RECT 0.1 0.2 4.22 0.86 ;
      RECT 0.1 0.86 0.125 4.18 ;
      RECT 0.1 4.18 4.195 4.84 ;
      RECT 0.58 1.955 0.835 2.245 ;
      RECT 0.835 0.86 3.485 2.12 ;
      RECT 0.835 2.12 2.785 3.34 ;
      RECT 0.835 3.34 3.485 4.18 ;
      RECT 3.485 1.58 3.74 1.78 ;
      RECT 4.195 0.86 4.22 4.84 ;
  END
END skald_c2

MACRO skald_fill_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skald_fill_1 0 0 ;
  SIZE 0.48 BY 5.04 ;
  SYMMETRY X Y ;
  SITE SkaldSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.48 5.26 ;
      LAYER Via1 ;
        RECT 0.145 4.945 0.335 5.135 ;
      LAYER Metal2 ;
        RECT -0.1 2.73 0.1 4.84 ;
        RECT -0.1 4.84 0.58 5.24 ;
        RECT 0.38 2.73 0.58 4.84 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
      LAYER Via1 ;
        RECT 0.145 -0.095 0.335 0.095 ;
      LAYER Metal2 ;
        RECT -0.1 -0.2 0.58 0.2 ;
        RECT -0.1 0.2 0.1 2.31 ;
        RECT 0.38 0.2 0.58 2.31 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.1 0.2 0.38 4.84 ;
  END
END skald_fill_1

END LIBRARY
