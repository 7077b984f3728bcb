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

MACRO skald_ac2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skald_ac2_1 0 0 ;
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
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.74 1.115 3.94 3.925 ;
    END
  END P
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
        RECT 0.335 3.55 0.595 4.82 ;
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
      RECT 0.845 2.52 1.62 2.62 ;
      RECT 0.845 2.62 1.105 4.49 ;
      RECT 0.875 2.42 1.62 2.52 ;
      RECT 1.08 1.55 1.44 1.81 ;
      RECT 1.62 0.59 1.88 2 ;
      RECT 1.62 2 2.6 2.2 ;
      RECT 1.62 2.2 1.88 4.5 ;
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
END skald_ac2_1

MACRO skald_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skald_buf_2 0 0 ;
  SIZE 2.4 BY 5.04 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.415 1.115 1.705 3.085 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.4 5.26 ;
        RECT 0.92 3.49 1.18 4.82 ;
        RECT 1.94 3.49 2.2 4.82 ;
      LAYER Via1 ;
        RECT 0.145 4.945 0.335 5.135 ;
        RECT 0.625 4.945 0.815 5.135 ;
        RECT 1.105 4.945 1.295 5.135 ;
        RECT 1.585 4.945 1.775 5.135 ;
        RECT 2.065 4.945 2.255 5.135 ;
      LAYER Metal2 ;
        RECT -0.1 2.73 0.1 4.84 ;
        RECT -0.1 4.84 2.3 5.24 ;
        RECT 2.3 2.73 2.5 5.24 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.4 0.22 ;
        RECT 0.92 0.22 1.18 1.19 ;
        RECT 1.94 0.22 2.2 1.19 ;
      LAYER Via1 ;
        RECT 0.145 -0.095 0.335 0.095 ;
        RECT 0.625 -0.095 0.815 0.095 ;
        RECT 1.105 -0.095 1.295 0.095 ;
        RECT 1.585 -0.095 1.775 0.095 ;
        RECT 2.065 -0.095 2.255 0.095 ;
      LAYER Metal2 ;
        RECT -0.1 -0.2 2.3 0.2 ;
        RECT -0.1 0.2 0.1 2.31 ;
        RECT 2.3 -0.2 2.5 2.31 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.195 0.54 0.455 2 ;
      RECT 0.195 2 1.685 2.2 ;
      RECT 0.195 2.2 0.455 4.49 ;
      RECT 0.635 2.81 1.195 3.07 ;
      RECT 1.175 1.97 1.435 2 ;
      RECT 1.175 2.2 1.435 2.23 ;
      RECT 1.415 1.13 1.705 1.39 ;
      RECT 1.415 2.81 1.705 3.07 ;
      RECT 1.43 0.59 1.69 1.13 ;
      RECT 1.43 3.07 1.69 4.43 ;
      RECT 1.685 1.97 1.945 2.23 ;
    LAYER Metal2 ;
      RECT 0.1 0.2 2.3 0.86 ;
      RECT 0.1 0.86 0.125 4.18 ;
      RECT 0.1 4.18 2.3 4.84 ;
      RECT 0.58 2.84 0.835 3.04 ;
      RECT 0.835 0.86 1.16 3.34 ;
      RECT 0.835 3.34 1.96 4.18 ;
      RECT 1.16 2.795 1.195 3.085 ;
      RECT 1.96 0.86 2.3 4.18 ;
  END
END skald_buf_2

MACRO skald_c2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skald_c2_1 0 0 ;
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
END skald_c2_1

MACRO skald_fill_1
  CLASS CORE SPACER ;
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

MACRO skald_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN skald_fill_2 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE SkaldSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.96 5.26 ;
      LAYER Via1 ;
        RECT 0.145 4.945 0.335 5.135 ;
        RECT 0.625 4.945 0.815 5.135 ;
      LAYER Metal2 ;
        RECT -0.1 2.73 0.1 4.84 ;
        RECT -0.1 4.84 1.06 5.24 ;
        RECT 0.86 2.73 1.06 4.84 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
      LAYER Via1 ;
        RECT 0.145 -0.095 0.335 0.095 ;
        RECT 0.625 -0.095 0.815 0.095 ;
      LAYER Metal2 ;
        RECT -0.1 -0.2 1.06 0.2 ;
        RECT -0.1 0.2 0.1 2.31 ;
        RECT 0.86 0.2 1.06 2.31 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.1 0.2 0.86 4.84 ;
  END
END skald_fill_2

MACRO skald_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN skald_fill_4 0 0 ;
  SIZE 1.92 BY 5.04 ;
  SYMMETRY X Y ;
  SITE SkaldSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
      LAYER Via1 ;
        RECT 0.145 4.945 0.335 5.135 ;
        RECT 0.625 4.945 0.815 5.135 ;
        RECT 1.105 4.945 1.295 5.135 ;
        RECT 1.585 4.945 1.775 5.135 ;
      LAYER Metal2 ;
        RECT -0.1 2.73 0.1 4.84 ;
        RECT -0.1 4.84 1.82 5.24 ;
        RECT 1.82 2.73 2.02 5.24 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
      LAYER Via1 ;
        RECT 0.145 -0.095 0.335 0.095 ;
        RECT 0.625 -0.095 0.815 0.095 ;
        RECT 1.105 -0.095 1.295 0.095 ;
        RECT 1.585 -0.095 1.775 0.095 ;
      LAYER Metal2 ;
        RECT -0.1 -0.2 1.82 0.2 ;
        RECT -0.1 0.2 0.1 2.31 ;
        RECT 1.82 -0.2 2.02 2.31 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.1 0.2 1.82 4.84 ;
  END
END skald_fill_4

MACRO skald_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skald_inv_1 0 0 ;
  SIZE 1.44 BY 5.04 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.835 2.795 1.125 3.505 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.44 5.26 ;
        RECT 0.14 3.49 0.4 4.82 ;
      LAYER Via1 ;
        RECT 0.145 4.945 0.335 5.135 ;
        RECT 0.625 4.945 0.815 5.135 ;
        RECT 1.105 4.945 1.295 5.135 ;
      LAYER Metal2 ;
        RECT -0.1 2.73 0.1 4.84 ;
        RECT -0.1 4.84 1.34 5.24 ;
        RECT 1.34 2.73 1.54 5.24 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.14 0.22 0.4 1.19 ;
      LAYER Via1 ;
        RECT 0.145 -0.095 0.335 0.095 ;
        RECT 0.625 -0.095 0.815 0.095 ;
        RECT 1.105 -0.095 1.295 0.095 ;
      LAYER Metal2 ;
        RECT -0.1 -0.2 1.34 0.2 ;
        RECT -0.1 0.2 0.1 2.31 ;
        RECT 1.34 -0.2 1.54 2.31 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.17 2 0.38 2.2 ;
      RECT 0.38 1.97 0.67 2.23 ;
      RECT 0.835 2.52 1.125 3.07 ;
      RECT 0.85 0.59 1.11 2.52 ;
      RECT 0.85 3.07 1.11 4.43 ;
    LAYER Metal2 ;
      RECT 0.1 0.2 1.34 0.86 ;
      RECT 0.1 0.86 0.125 4.18 ;
      RECT 0.1 4.18 0.835 4.84 ;
      RECT 0.58 1.955 0.67 2.245 ;
      RECT 0.835 0.86 1.34 2.54 ;
      RECT 0.835 3.76 1.34 4.84 ;
  END
END skald_inv_1

MACRO skald_inv_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skald_inv_2 0 0 ;
  SIZE 1.92 BY 5.04 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.935 1.115 1.225 3.085 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.92 5.26 ;
        RECT 0.195 3.49 0.455 4.82 ;
        RECT 1.46 3.49 1.72 4.82 ;
      LAYER Via1 ;
        RECT 0.145 4.945 0.335 5.135 ;
        RECT 0.625 4.945 0.815 5.135 ;
        RECT 1.105 4.945 1.295 5.135 ;
        RECT 1.585 4.945 1.775 5.135 ;
      LAYER Metal2 ;
        RECT -0.1 2.73 0.1 4.84 ;
        RECT -0.1 4.84 1.82 5.24 ;
        RECT 1.82 2.73 2.02 5.24 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 0.195 0.22 0.455 1.19 ;
        RECT 1.46 0.22 1.72 1.19 ;
      LAYER Via1 ;
        RECT 0.145 -0.095 0.335 0.095 ;
        RECT 0.625 -0.095 0.815 0.095 ;
        RECT 1.105 -0.095 1.295 0.095 ;
        RECT 1.585 -0.095 1.775 0.095 ;
      LAYER Metal2 ;
        RECT -0.1 -0.2 1.82 0.2 ;
        RECT -0.1 0.2 0.1 2.31 ;
        RECT 1.82 -0.2 2.02 2.31 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.435 1.97 0.725 2 ;
      RECT 0.435 2 1.205 2.2 ;
      RECT 0.435 2.2 0.725 2.23 ;
      RECT 0.935 1.13 1.225 1.39 ;
      RECT 0.935 2.81 1.225 3.07 ;
      RECT 0.95 0.59 1.21 1.13 ;
      RECT 0.95 3.07 1.21 4.43 ;
      RECT 1.205 1.97 1.465 2.23 ;
    LAYER Metal2 ;
      RECT 0.1 0.2 1.82 0.86 ;
      RECT 0.1 0.86 0.125 4.18 ;
      RECT 0.1 4.18 1.82 4.84 ;
      RECT 0.58 1.955 0.725 2.245 ;
      RECT 0.835 3.34 1.82 4.18 ;
      RECT 1.48 0.86 1.82 3.34 ;
  END
END skald_inv_2

MACRO skald_inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skald_inv_4 0 0 ;
  SIZE 2.88 BY 5.04 ;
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
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.905 1.16 2.215 1.36 ;
        RECT 0.905 1.36 1.195 3.085 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 2.88 5.26 ;
        RECT 0.165 3.49 0.425 4.82 ;
        RECT 1.43 3.49 1.69 4.82 ;
        RECT 2.45 3.49 2.71 4.82 ;
      LAYER Via1 ;
        RECT 0.145 4.945 0.335 5.135 ;
        RECT 0.625 4.945 0.815 5.135 ;
        RECT 1.105 4.945 1.295 5.135 ;
        RECT 1.585 4.945 1.775 5.135 ;
        RECT 2.065 4.945 2.255 5.135 ;
        RECT 2.545 4.945 2.735 5.135 ;
      LAYER Metal2 ;
        RECT -0.1 2.73 0.1 4.84 ;
        RECT -0.1 4.84 2.78 5.24 ;
        RECT 2.78 2.73 2.98 5.24 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 2.88 0.22 ;
        RECT 0.165 0.22 0.425 1.19 ;
        RECT 1.43 0.22 1.69 1.19 ;
        RECT 2.45 0.22 2.71 1.19 ;
      LAYER Via1 ;
        RECT 0.145 -0.095 0.335 0.095 ;
        RECT 0.625 -0.095 0.815 0.095 ;
        RECT 1.105 -0.095 1.295 0.095 ;
        RECT 1.585 -0.095 1.775 0.095 ;
        RECT 2.065 -0.095 2.255 0.095 ;
        RECT 2.545 -0.095 2.735 0.095 ;
      LAYER Metal2 ;
        RECT -0.1 -0.2 2.78 0.2 ;
        RECT -0.1 0.2 0.1 2.31 ;
        RECT 2.78 -0.2 2.98 2.31 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.405 1.97 0.695 2 ;
      RECT 0.405 2 2.195 2.2 ;
      RECT 0.405 2.2 0.695 2.23 ;
      RECT 0.905 1.13 1.195 1.39 ;
      RECT 0.905 2.81 1.195 3.04 ;
      RECT 0.905 3.04 1.195 3.07 ;
      RECT 0.92 0.59 1.18 1.13 ;
      RECT 0.92 3.07 1.18 4.43 ;
      RECT 1.175 1.97 1.435 2 ;
      RECT 1.175 2.2 1.435 2.23 ;
      RECT 1.195 2.84 2.17 2.94 ;
      RECT 1.195 2.94 2.2 3.04 ;
      RECT 1.685 1.97 1.945 2 ;
      RECT 1.685 2.2 1.945 2.23 ;
      RECT 1.925 1.13 2.215 1.39 ;
      RECT 1.94 0.59 2.2 1.13 ;
      RECT 1.94 3.04 2.2 4.43 ;
      RECT 2.195 1.97 2.455 2.23 ;
    LAYER Metal2 ;
      RECT 0.1 0.2 0.835 0.86 ;
      RECT 0.1 0.86 0.125 4.18 ;
      RECT 0.1 4.18 2.78 4.84 ;
      RECT 0.58 1.955 0.695 2.245 ;
      RECT 0.835 0.2 2.47 0.905 ;
      RECT 0.835 3.34 2.78 4.18 ;
      RECT 1.45 1.615 2.78 3.34 ;
      RECT 2.47 0.2 2.78 1.615 ;
  END
END skald_inv_4

MACRO skald_or4_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skald_or4_1 0 0 ;
  SIZE 4.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE SkaldSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 1.115 0.58 2.245 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 2.795 0.58 3.925 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.74 1.115 3.94 2.245 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.74 2.795 3.94 3.505 ;
    END
  END D
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 3.18 3.635 3.47 4.345 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 4.32 5.26 ;
        RECT 2.5 3.49 2.76 4.82 ;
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
        RECT 0.195 0.22 0.455 0.925 ;
        RECT 1.45 0.22 1.71 0.925 ;
        RECT 2.5 0.22 2.76 1.19 ;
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
      RECT 0.195 1.68 2.755 1.78 ;
      RECT 0.195 1.78 0.455 4.49 ;
      RECT 0.225 1.58 2.755 1.68 ;
      RECT 0.635 1.97 0.995 2.23 ;
      RECT 0.94 0.665 1.2 1.58 ;
      RECT 1.145 2.81 1.505 3.07 ;
      RECT 1.655 1.97 2.015 2.23 ;
      RECT 1.96 0.665 2.22 1.58 ;
      RECT 2.165 2.81 2.525 3.07 ;
      RECT 2.755 1.55 3.015 1.68 ;
      RECT 2.755 1.68 3.015 1.81 ;
      RECT 3.18 3.36 3.47 3.91 ;
      RECT 3.195 0.59 3.455 3.36 ;
      RECT 3.195 3.91 3.455 4.43 ;
    LAYER Metal2 ;
      RECT 0.1 0.2 4.195 0.86 ;
      RECT 0.1 0.86 0.125 2.5 ;
      RECT 0.1 2.5 4.195 2.54 ;
      RECT 0.1 2.54 0.125 4.18 ;
      RECT 0.1 4.18 2.925 4.6 ;
      RECT 0.1 4.6 3.725 4.84 ;
      RECT 0.58 1.955 0.835 2.245 ;
      RECT 0.58 2.84 3.74 3.04 ;
      RECT 0.835 0.86 3.485 2.5 ;
      RECT 0.835 2.54 3.485 2.84 ;
      RECT 0.835 3.04 3.485 3.38 ;
      RECT 0.835 3.38 2.925 4.18 ;
      RECT 3.485 2 3.74 2.2 ;
      RECT 3.725 3.76 4.22 4.84 ;
      RECT 4.195 0.2 4.22 3.76 ;
  END
END skald_or4_1

MACRO skald_san2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN skald_san2_1 0 0 ;
  SIZE 28.32 BY 5.04 ;
  SYMMETRY X Y ;
  SITE SkaldSite ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 2.375 0.58 3.925 ;
    END
  END A0
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.74 2.375 27.94 3.925 ;
    END
  END A1
  PIN B0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.38 0.695 0.58 1.825 ;
    END
  END B0
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 27.74 0.695 27.94 1.825 ;
    END
  END B1
  PIN Z0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 10.805 1.535 11.095 2.245 ;
    END
  END Z0
  PIN Z1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 17.225 1.535 17.515 2.245 ;
    END
  END Z1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 28.32 5.26 ;
        RECT 1.5 3.49 1.76 4.82 ;
        RECT 3.46 3.13 3.72 4.82 ;
        RECT 5.375 3.49 5.635 4.82 ;
        RECT 8.46 4.14 8.72 4.82 ;
        RECT 10.82 3.49 11.08 4.82 ;
        RECT 12.085 3.49 12.345 4.82 ;
        RECT 15.975 3.49 16.235 4.82 ;
        RECT 17.24 3.49 17.5 4.82 ;
        RECT 19.6 4.14 19.86 4.82 ;
        RECT 22.685 3.49 22.945 4.82 ;
        RECT 24.6 3.13 24.86 4.82 ;
        RECT 26.56 3.49 26.82 4.82 ;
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
        RECT 4.465 4.945 4.655 5.135 ;
        RECT 4.945 4.945 5.135 5.135 ;
        RECT 5.425 4.945 5.615 5.135 ;
        RECT 5.905 4.945 6.095 5.135 ;
        RECT 6.385 4.945 6.575 5.135 ;
        RECT 6.865 4.945 7.055 5.135 ;
        RECT 7.345 4.945 7.535 5.135 ;
        RECT 7.825 4.945 8.015 5.135 ;
        RECT 8.305 4.945 8.495 5.135 ;
        RECT 8.785 4.945 8.975 5.135 ;
        RECT 9.265 4.945 9.455 5.135 ;
        RECT 9.745 4.945 9.935 5.135 ;
        RECT 10.225 4.945 10.415 5.135 ;
        RECT 10.705 4.945 10.895 5.135 ;
        RECT 11.185 4.945 11.375 5.135 ;
        RECT 11.665 4.945 11.855 5.135 ;
        RECT 12.145 4.945 12.335 5.135 ;
        RECT 12.625 4.945 12.815 5.135 ;
        RECT 13.105 4.945 13.295 5.135 ;
        RECT 13.585 4.945 13.775 5.135 ;
        RECT 14.065 4.945 14.255 5.135 ;
        RECT 14.545 4.945 14.735 5.135 ;
        RECT 15.025 4.945 15.215 5.135 ;
        RECT 15.505 4.945 15.695 5.135 ;
        RECT 15.985 4.945 16.175 5.135 ;
        RECT 16.465 4.945 16.655 5.135 ;
        RECT 16.945 4.945 17.135 5.135 ;
        RECT 17.425 4.945 17.615 5.135 ;
        RECT 17.905 4.945 18.095 5.135 ;
        RECT 18.385 4.945 18.575 5.135 ;
        RECT 18.865 4.945 19.055 5.135 ;
        RECT 19.345 4.945 19.535 5.135 ;
        RECT 19.825 4.945 20.015 5.135 ;
        RECT 20.305 4.945 20.495 5.135 ;
        RECT 20.785 4.945 20.975 5.135 ;
        RECT 21.265 4.945 21.455 5.135 ;
        RECT 21.745 4.945 21.935 5.135 ;
        RECT 22.225 4.945 22.415 5.135 ;
        RECT 22.705 4.945 22.895 5.135 ;
        RECT 23.185 4.945 23.375 5.135 ;
        RECT 23.665 4.945 23.855 5.135 ;
        RECT 24.145 4.945 24.335 5.135 ;
        RECT 24.625 4.945 24.815 5.135 ;
        RECT 25.105 4.945 25.295 5.135 ;
        RECT 25.585 4.945 25.775 5.135 ;
        RECT 26.065 4.945 26.255 5.135 ;
        RECT 26.545 4.945 26.735 5.135 ;
        RECT 27.025 4.945 27.215 5.135 ;
        RECT 27.505 4.945 27.695 5.135 ;
        RECT 27.985 4.945 28.175 5.135 ;
      LAYER Metal2 ;
        RECT -0.1 2.73 0.1 4.84 ;
        RECT -0.1 4.84 28.22 5.24 ;
        RECT 28.22 2.73 28.42 5.24 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 28.32 0.22 ;
        RECT 1.5 0.22 1.76 1.19 ;
        RECT 3.46 0.22 3.72 1.19 ;
        RECT 5.375 0.22 5.635 1.19 ;
        RECT 6.58 1.13 6.87 1.39 ;
        RECT 6.595 0.22 6.855 1.13 ;
        RECT 8.445 1.13 8.735 1.39 ;
        RECT 8.46 0.22 8.72 1.13 ;
        RECT 10.295 1.13 10.585 1.39 ;
        RECT 10.31 0.22 10.57 1.13 ;
        RECT 12.085 0.22 12.345 1.19 ;
        RECT 15.975 0.22 16.235 1.19 ;
        RECT 17.735 1.13 18.025 1.39 ;
        RECT 17.75 0.22 18.01 1.13 ;
        RECT 19.585 1.13 19.875 1.39 ;
        RECT 19.6 0.22 19.86 1.13 ;
        RECT 21.45 1.13 21.74 1.39 ;
        RECT 21.465 0.22 21.725 1.13 ;
        RECT 22.685 0.22 22.945 1.19 ;
        RECT 24.6 0.22 24.86 1.19 ;
        RECT 26.56 0.22 26.82 1.19 ;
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
        RECT 4.465 -0.095 4.655 0.095 ;
        RECT 4.945 -0.095 5.135 0.095 ;
        RECT 5.425 -0.095 5.615 0.095 ;
        RECT 5.905 -0.095 6.095 0.095 ;
        RECT 6.385 -0.095 6.575 0.095 ;
        RECT 6.865 -0.095 7.055 0.095 ;
        RECT 7.345 -0.095 7.535 0.095 ;
        RECT 7.825 -0.095 8.015 0.095 ;
        RECT 8.305 -0.095 8.495 0.095 ;
        RECT 8.785 -0.095 8.975 0.095 ;
        RECT 9.265 -0.095 9.455 0.095 ;
        RECT 9.745 -0.095 9.935 0.095 ;
        RECT 10.225 -0.095 10.415 0.095 ;
        RECT 10.705 -0.095 10.895 0.095 ;
        RECT 11.185 -0.095 11.375 0.095 ;
        RECT 11.665 -0.095 11.855 0.095 ;
        RECT 12.145 -0.095 12.335 0.095 ;
        RECT 12.625 -0.095 12.815 0.095 ;
        RECT 13.105 -0.095 13.295 0.095 ;
        RECT 13.585 -0.095 13.775 0.095 ;
        RECT 14.065 -0.095 14.255 0.095 ;
        RECT 14.545 -0.095 14.735 0.095 ;
        RECT 15.025 -0.095 15.215 0.095 ;
        RECT 15.505 -0.095 15.695 0.095 ;
        RECT 15.985 -0.095 16.175 0.095 ;
        RECT 16.465 -0.095 16.655 0.095 ;
        RECT 16.945 -0.095 17.135 0.095 ;
        RECT 17.425 -0.095 17.615 0.095 ;
        RECT 17.905 -0.095 18.095 0.095 ;
        RECT 18.385 -0.095 18.575 0.095 ;
        RECT 18.865 -0.095 19.055 0.095 ;
        RECT 19.345 -0.095 19.535 0.095 ;
        RECT 19.825 -0.095 20.015 0.095 ;
        RECT 20.305 -0.095 20.495 0.095 ;
        RECT 20.785 -0.095 20.975 0.095 ;
        RECT 21.265 -0.095 21.455 0.095 ;
        RECT 21.745 -0.095 21.935 0.095 ;
        RECT 22.225 -0.095 22.415 0.095 ;
        RECT 22.705 -0.095 22.895 0.095 ;
        RECT 23.185 -0.095 23.375 0.095 ;
        RECT 23.665 -0.095 23.855 0.095 ;
        RECT 24.145 -0.095 24.335 0.095 ;
        RECT 24.625 -0.095 24.815 0.095 ;
        RECT 25.105 -0.095 25.295 0.095 ;
        RECT 25.585 -0.095 25.775 0.095 ;
        RECT 26.065 -0.095 26.255 0.095 ;
        RECT 26.545 -0.095 26.735 0.095 ;
        RECT 27.025 -0.095 27.215 0.095 ;
        RECT 27.505 -0.095 27.695 0.095 ;
        RECT 27.985 -0.095 28.175 0.095 ;
      LAYER Metal2 ;
        RECT -0.1 -0.2 28.22 0.2 ;
        RECT -0.1 0.2 0.1 2.31 ;
        RECT 28.22 -0.2 28.42 2.31 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.79 2.94 1.08 3.78 ;
      RECT 0.805 0.59 1.065 1.58 ;
      RECT 0.805 1.58 1.785 1.78 ;
      RECT 0.805 1.78 1.065 2.94 ;
      RECT 0.805 3.78 1.065 4.43 ;
      RECT 1.245 1.97 1.505 2 ;
      RECT 1.245 2 2.225 2.2 ;
      RECT 1.245 2.2 1.505 2.23 ;
      RECT 1.785 1.55 2.045 1.81 ;
      RECT 2.225 0.59 2.485 4.41 ;
      RECT 2.665 1.55 3.025 1.81 ;
      RECT 3.19 2.1 3.715 2.2 ;
      RECT 3.19 2.2 3.48 2.65 ;
      RECT 3.205 1.97 3.465 2 ;
      RECT 3.205 2 3.715 2.1 ;
      RECT 3.715 1.97 3.975 2.1 ;
      RECT 3.715 2.1 3.975 2.23 ;
      RECT 4.18 3.36 4.47 3.91 ;
      RECT 4.195 1.55 4.455 2.1 ;
      RECT 4.225 2.1 4.425 3.36 ;
      RECT 4.65 0.59 4.91 2 ;
      RECT 4.65 2 5.63 2.2 ;
      RECT 4.65 2.2 4.91 4.41 ;
      RECT 5.09 1.55 5.35 1.58 ;
      RECT 5.09 1.58 6.085 1.78 ;
      RECT 5.09 1.78 5.35 1.81 ;
      RECT 5.63 1.97 5.89 2.23 ;
      RECT 6.07 2.1 6.36 2.94 ;
      RECT 6.085 0.59 6.345 2.1 ;
      RECT 6.085 2.94 6.345 4.43 ;
      RECT 6.595 3.78 6.855 4.4 ;
      RECT 6.625 3.68 6.855 3.78 ;
      RECT 6.855 3.68 7.535 3.88 ;
      RECT 7.05 1.13 7.34 1.68 ;
      RECT 7.05 2.1 7.34 2.65 ;
      RECT 7.065 1.68 7.325 2.1 ;
      RECT 7.52 2.52 7.81 3.36 ;
      RECT 7.535 0.6 7.795 2.52 ;
      RECT 7.535 3.36 7.795 3.78 ;
      RECT 7.535 3.78 7.765 3.88 ;
      RECT 7.975 1.13 8.265 1.81 ;
      RECT 8.915 1.13 9.205 1.81 ;
      RECT 9.37 2.94 9.66 3.68 ;
      RECT 9.37 3.68 10.31 3.78 ;
      RECT 9.385 0.6 9.645 2.94 ;
      RECT 9.415 3.78 10.31 3.88 ;
      RECT 9.825 1.13 10.115 1.68 ;
      RECT 9.825 2.1 10.115 2.65 ;
      RECT 9.84 1.68 10.1 2.1 ;
      RECT 10.31 3.68 10.54 3.78 ;
      RECT 10.31 3.78 10.57 4.4 ;
      RECT 10.805 1.26 11.095 2.1 ;
      RECT 10.82 0.59 11.08 1.26 ;
      RECT 10.82 2.1 11.08 2.84 ;
      RECT 10.82 2.84 11.805 2.94 ;
      RECT 10.85 2.94 11.835 3.04 ;
      RECT 11.27 2.39 11.63 2.65 ;
      RECT 11.575 3.04 11.835 4.43 ;
      RECT 11.83 2.39 12.09 2.62 ;
      RECT 11.83 2.62 12.09 2.65 ;
      RECT 12.09 2.42 13.79 2.62 ;
      RECT 12.27 1.55 12.56 1.58 ;
      RECT 12.27 1.58 13.31 1.78 ;
      RECT 12.27 1.78 12.56 1.81 ;
      RECT 12.27 2.81 12.56 2.84 ;
      RECT 12.27 2.84 13.31 3.04 ;
      RECT 12.27 3.04 12.56 3.07 ;
      RECT 12.74 1.97 13.1 2 ;
      RECT 12.74 2 13.1 2.23 ;
      RECT 13.1 2 13.79 2.2 ;
      RECT 13.31 1.55 13.57 1.81 ;
      RECT 13.31 2.81 13.57 3.07 ;
      RECT 13.79 1.55 14.05 2.2 ;
      RECT 13.79 2.42 14.05 3.07 ;
      RECT 14.27 1.55 14.53 2 ;
      RECT 14.27 2 15.22 2.2 ;
      RECT 14.27 2.42 16.23 2.62 ;
      RECT 14.27 2.62 14.53 3.07 ;
      RECT 14.75 1.55 15.01 1.58 ;
      RECT 14.75 1.58 15.76 1.78 ;
      RECT 14.75 1.78 15.01 1.81 ;
      RECT 14.75 2.81 15.01 2.84 ;
      RECT 14.75 2.84 15.76 3.04 ;
      RECT 14.75 3.04 15.01 3.07 ;
      RECT 15.22 1.97 15.58 2.23 ;
      RECT 15.76 1.55 16.05 1.81 ;
      RECT 15.76 2.81 16.05 3.07 ;
      RECT 16.23 2.39 16.49 2.65 ;
      RECT 16.485 2.94 17.24 3.04 ;
      RECT 16.485 3.04 16.745 4.43 ;
      RECT 16.515 2.84 17.24 2.94 ;
      RECT 16.69 2.39 17.05 2.65 ;
      RECT 17.225 1.26 17.515 2.1 ;
      RECT 17.24 0.59 17.5 1.26 ;
      RECT 17.24 2.1 17.47 3.04 ;
      RECT 17.47 2.1 17.5 2.94 ;
      RECT 17.75 3.78 18.01 4.4 ;
      RECT 17.78 3.68 18.01 3.78 ;
      RECT 18.01 3.68 18.95 3.78 ;
      RECT 18.01 3.78 18.905 3.88 ;
      RECT 18.205 1.13 18.495 1.68 ;
      RECT 18.205 2.1 18.495 2.65 ;
      RECT 18.22 1.68 18.48 2.1 ;
      RECT 18.66 2.94 18.95 3.68 ;
      RECT 18.675 0.6 18.935 2.94 ;
      RECT 19.115 1.13 19.405 1.81 ;
      RECT 20.055 1.13 20.345 1.81 ;
      RECT 20.51 2.52 20.8 3.36 ;
      RECT 20.525 0.6 20.785 2.52 ;
      RECT 20.525 3.36 20.785 3.78 ;
      RECT 20.555 3.78 20.785 3.88 ;
      RECT 20.785 3.68 21.465 3.88 ;
      RECT 20.98 1.13 21.27 1.68 ;
      RECT 20.98 2.1 21.27 2.65 ;
      RECT 20.995 1.68 21.255 2.1 ;
      RECT 21.465 3.68 21.695 3.78 ;
      RECT 21.465 3.78 21.725 4.4 ;
      RECT 21.96 2.1 22.25 2.94 ;
      RECT 21.975 0.59 22.235 1.58 ;
      RECT 21.975 1.58 22.97 1.78 ;
      RECT 21.975 1.78 22.235 2.1 ;
      RECT 21.975 2.94 22.235 4.43 ;
      RECT 22.43 1.97 22.69 2 ;
      RECT 22.43 2 23.41 2.2 ;
      RECT 22.43 2.2 22.69 2.23 ;
      RECT 22.97 1.55 23.23 1.81 ;
      RECT 23.41 0.59 23.67 4.41 ;
      RECT 23.85 3.36 24.14 3.91 ;
      RECT 23.865 1.55 24.125 2.1 ;
      RECT 23.895 2.1 24.095 3.36 ;
      RECT 24.345 1.97 24.605 2 ;
      RECT 24.345 2 24.855 2.1 ;
      RECT 24.345 2.1 25.13 2.2 ;
      RECT 24.345 2.2 24.605 2.23 ;
      RECT 24.84 2.2 25.13 2.65 ;
      RECT 24.855 1.97 25.115 2.1 ;
      RECT 25.295 1.55 25.655 1.81 ;
      RECT 25.835 0.59 26.095 2 ;
      RECT 25.835 2 26.815 2.2 ;
      RECT 25.835 2.2 26.095 4.41 ;
      RECT 26.275 1.55 26.535 1.58 ;
      RECT 26.275 1.58 27.255 1.78 ;
      RECT 26.275 1.78 26.535 1.81 ;
      RECT 26.815 1.97 27.075 2.23 ;
      RECT 27.24 2.94 27.53 3.78 ;
      RECT 27.255 0.59 27.515 2.94 ;
      RECT 27.255 3.78 27.515 4.43 ;
    LAYER Metal2 ;
      RECT 0.1 0.2 28.195 0.44 ;
      RECT 0.1 0.44 0.125 2.08 ;
      RECT 0.1 2.08 0.835 2.12 ;
      RECT 0.1 2.12 0.125 4.18 ;
      RECT 0.1 4.18 28.22 4.84 ;
      RECT 0.58 0.74 0.835 0.94 ;
      RECT 0.58 1.58 0.835 1.78 ;
      RECT 0.58 2.42 10.55 2.5 ;
      RECT 0.58 2.5 27.485 2.62 ;
      RECT 0.79 3.26 27.53 3.46 ;
      RECT 0.835 0.44 17.735 1.28 ;
      RECT 0.835 1.28 10.585 1.36 ;
      RECT 0.835 1.36 10.55 2.42 ;
      RECT 0.835 2.62 27.485 3.26 ;
      RECT 0.835 3.46 27.485 4.18 ;
      RECT 11.305 2.375 17.015 2.5 ;
      RECT 11.35 1.28 16.97 2.375 ;
      RECT 17.735 0.44 27.485 1.36 ;
      RECT 17.77 1.36 27.485 2.08 ;
      RECT 17.77 2.08 28.195 2.12 ;
      RECT 17.77 2.12 27.485 2.5 ;
      RECT 27.485 0.74 27.74 0.94 ;
      RECT 27.485 1.58 27.74 1.78 ;
      RECT 27.485 2.42 27.74 2.62 ;
      RECT 28.195 0.2 28.22 4.18 ;
  END
END skald_san2_1

MACRO skald_tap_1
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN skald_tap_1 0 0 ;
  SIZE 0.96 BY 5.04 ;
  SYMMETRY X Y ;
  SITE SkaldSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 0.96 5.26 ;
        RECT 0.18 2.825 0.78 4.82 ;
      LAYER Via1 ;
        RECT 0.145 4.945 0.335 5.135 ;
        RECT 0.625 4.945 0.815 5.135 ;
      LAYER Metal2 ;
        RECT -0.1 2.73 0.1 4.84 ;
        RECT -0.1 4.84 1.06 5.24 ;
        RECT 0.86 2.73 1.06 4.84 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0.35 0.22 0.61 1.995 ;
      LAYER Via1 ;
        RECT 0.145 -0.095 0.335 0.095 ;
        RECT 0.625 -0.095 0.815 0.095 ;
      LAYER Metal2 ;
        RECT -0.1 -0.2 1.06 0.2 ;
        RECT -0.1 0.2 0.1 2.31 ;
        RECT 0.86 0.2 1.06 2.31 ;
    END
  END VSS
  OBS
    LAYER Metal2 ;
      RECT 0.1 0.2 0.86 4.84 ;
  END
END skald_tap_1

MACRO skald_tiehi_1
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN skald_tiehi_1 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE SkaldSite ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.735 1.535 1.025 3.085 ;
    END
  END HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.44 5.26 ;
        RECT 0.24 3.49 0.5 4.82 ;
      LAYER Via1 ;
        RECT 0.145 4.945 0.335 5.135 ;
        RECT 0.625 4.945 0.815 5.135 ;
        RECT 1.105 4.945 1.295 5.135 ;
      LAYER Metal2 ;
        RECT -0.1 2.73 0.1 4.84 ;
        RECT -0.1 4.84 1.34 5.24 ;
        RECT 1.34 2.73 1.54 5.24 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.24 0.22 0.5 0.8 ;
      LAYER Via1 ;
        RECT 0.145 -0.095 0.335 0.095 ;
        RECT 0.625 -0.095 0.815 0.095 ;
        RECT 1.105 -0.095 1.295 0.095 ;
      LAYER Metal2 ;
        RECT -0.1 -0.2 1.34 0.2 ;
        RECT -0.1 0.2 0.1 2.31 ;
        RECT 1.34 -0.2 1.54 2.31 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.495 1.13 1.01 1.26 ;
      RECT 0.495 1.26 0.755 1.39 ;
      RECT 0.735 2.81 1.025 3.07 ;
      RECT 0.75 0.54 1.01 1.13 ;
      RECT 0.75 3.07 1.01 4.43 ;
      RECT 0.755 1.26 0.98 1.36 ;
    LAYER Metal2 ;
      RECT 0.1 0.2 1.34 1.28 ;
      RECT 0.1 1.28 0.48 3.34 ;
      RECT 0.1 3.34 1.28 4.84 ;
      RECT 1.28 1.28 1.34 4.84 ;
  END
END skald_tiehi_1

MACRO skald_tielo_1
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN skald_tielo_1 0 0 ;
  SIZE 1.44 BY 5.04 ;
  SYMMETRY X Y ;
  SITE SkaldSite ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.735 1.115 1.025 2.665 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 1.44 5.26 ;
        RECT 0.24 4.24 0.5 4.82 ;
      LAYER Via1 ;
        RECT 0.145 4.945 0.335 5.135 ;
        RECT 0.625 4.945 0.815 5.135 ;
        RECT 1.105 4.945 1.295 5.135 ;
      LAYER Metal2 ;
        RECT -0.1 2.73 0.1 4.84 ;
        RECT -0.1 4.84 1.34 5.24 ;
        RECT 1.34 2.73 1.54 5.24 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.44 0.22 ;
        RECT 0.24 0.22 0.5 1.19 ;
      LAYER Via1 ;
        RECT 0.145 -0.095 0.335 0.095 ;
        RECT 0.625 -0.095 0.815 0.095 ;
        RECT 1.105 -0.095 1.295 0.095 ;
      LAYER Metal2 ;
        RECT -0.1 -0.2 1.34 0.2 ;
        RECT -0.1 0.2 0.1 2.31 ;
        RECT 1.34 -0.2 1.54 2.31 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.495 3.65 0.755 3.78 ;
      RECT 0.495 3.78 1.01 3.91 ;
      RECT 0.735 1.13 1.025 1.39 ;
      RECT 0.75 0.59 1.01 1.13 ;
      RECT 0.75 3.91 1.01 4.5 ;
      RECT 0.755 3.68 0.98 3.78 ;
    LAYER Metal2 ;
      RECT 0.1 0.2 1.28 0.86 ;
      RECT 0.1 0.86 0.48 2.92 ;
      RECT 0.1 2.92 1.34 4.84 ;
      RECT 1.28 0.2 1.34 2.92 ;
  END
END skald_tielo_1

END LIBRARY
