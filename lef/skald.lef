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
  SIZE 30.72 BY 5.04 ;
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
        RECT 30.14 2.375 30.34 3.925 ;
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
        RECT 30.14 0.695 30.34 1.825 ;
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
        RECT 19.625 1.535 19.915 2.245 ;
    END
  END Z1
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.82 30.72 5.26 ;
        RECT 1.5 3.49 1.76 4.82 ;
        RECT 3.46 3.13 3.72 4.82 ;
        RECT 5.375 3.49 5.635 4.82 ;
        RECT 8.46 4.14 8.72 4.82 ;
        RECT 10.82 4.11 11.08 4.82 ;
        RECT 12.075 4.11 12.335 4.82 ;
        RECT 13.095 4.11 13.355 4.82 ;
        RECT 17.365 4.11 17.625 4.82 ;
        RECT 18.385 4.11 18.645 4.82 ;
        RECT 19.64 4.11 19.9 4.82 ;
        RECT 22 4.14 22.26 4.82 ;
        RECT 25.085 3.49 25.345 4.82 ;
        RECT 27 3.13 27.26 4.82 ;
        RECT 28.96 3.49 29.22 4.82 ;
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
        RECT 28.465 4.945 28.655 5.135 ;
        RECT 28.945 4.945 29.135 5.135 ;
        RECT 29.425 4.945 29.615 5.135 ;
        RECT 29.905 4.945 30.095 5.135 ;
        RECT 30.385 4.945 30.575 5.135 ;
      LAYER Metal2 ;
        RECT -0.1 2.73 0.1 4.84 ;
        RECT -0.1 4.84 30.62 5.24 ;
        RECT 30.62 2.73 30.82 5.24 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 30.72 0.22 ;
        RECT 1.5 0.22 1.76 1.19 ;
        RECT 3.46 0.22 3.72 1.19 ;
        RECT 5.375 0.22 5.635 1.19 ;
        RECT 6.58 1.13 6.87 1.39 ;
        RECT 6.595 0.22 6.855 1.13 ;
        RECT 8.445 1.13 8.735 1.39 ;
        RECT 8.46 0.22 8.72 1.13 ;
        RECT 10.295 1.13 10.585 1.39 ;
        RECT 10.31 0.22 10.57 1.13 ;
        RECT 12.075 0.22 12.335 0.9 ;
        RECT 18.385 0.22 18.645 0.9 ;
        RECT 20.135 1.13 20.425 1.39 ;
        RECT 20.15 0.22 20.41 1.13 ;
        RECT 21.985 1.13 22.275 1.39 ;
        RECT 22 0.22 22.26 1.13 ;
        RECT 23.85 1.13 24.14 1.39 ;
        RECT 23.865 0.22 24.125 1.13 ;
        RECT 25.085 0.22 25.345 1.19 ;
        RECT 27 0.22 27.26 1.19 ;
        RECT 28.96 0.22 29.22 1.19 ;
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
        RECT 28.465 -0.095 28.655 0.095 ;
        RECT 28.945 -0.095 29.135 0.095 ;
        RECT 29.425 -0.095 29.615 0.095 ;
        RECT 29.905 -0.095 30.095 0.095 ;
        RECT 30.385 -0.095 30.575 0.095 ;
      LAYER Metal2 ;
        RECT -0.1 -0.2 30.62 0.2 ;
        RECT -0.1 0.2 0.1 2.31 ;
        RECT 30.62 -0.2 30.82 2.31 ;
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
      RECT 10.82 0.64 11.08 1.16 ;
      RECT 10.82 1.16 11.095 1.26 ;
      RECT 10.82 2.1 10.85 3.78 ;
      RECT 10.85 2.1 11.08 3.88 ;
      RECT 11.08 3.68 12.585 3.88 ;
      RECT 11.095 1.16 13.095 1.36 ;
      RECT 11.26 2.81 11.62 3.07 ;
      RECT 11.565 3.88 11.825 4.37 ;
      RECT 11.82 2.39 12.08 2.42 ;
      RECT 11.82 2.42 14.99 2.62 ;
      RECT 11.82 2.62 12.08 2.65 ;
      RECT 12.28 2.81 12.64 3.07 ;
      RECT 12.585 3.68 12.815 3.78 ;
      RECT 12.585 3.78 12.845 4.37 ;
      RECT 12.84 2.39 13.1 2.42 ;
      RECT 12.84 2.62 13.1 2.65 ;
      RECT 13.095 0.64 13.355 1.26 ;
      RECT 13.095 1.26 13.325 1.36 ;
      RECT 13.28 1.55 13.57 1.58 ;
      RECT 13.28 1.58 14.51 1.78 ;
      RECT 13.28 1.78 13.57 1.81 ;
      RECT 13.28 2.81 13.57 2.84 ;
      RECT 13.28 2.84 14.51 3.04 ;
      RECT 13.28 3.04 13.57 3.07 ;
      RECT 13.75 1.97 14.11 2 ;
      RECT 13.75 2 14.11 2.23 ;
      RECT 14.11 2 14.99 2.2 ;
      RECT 14.51 1.55 14.77 1.81 ;
      RECT 14.51 2.81 14.77 3.07 ;
      RECT 14.99 1.55 15.25 2.2 ;
      RECT 14.99 2.42 15.25 3.07 ;
      RECT 15.47 1.55 15.73 2 ;
      RECT 15.47 2 16.61 2.2 ;
      RECT 15.47 2.42 18.64 2.62 ;
      RECT 15.47 2.62 15.73 3.07 ;
      RECT 15.95 1.55 16.21 1.58 ;
      RECT 15.95 1.58 17.15 1.78 ;
      RECT 15.95 1.78 16.21 1.81 ;
      RECT 15.95 2.81 16.21 2.84 ;
      RECT 15.95 2.84 17.15 3.04 ;
      RECT 15.95 3.04 16.21 3.07 ;
      RECT 16.61 1.97 16.97 2.23 ;
      RECT 17.15 1.55 17.44 1.81 ;
      RECT 17.15 2.81 17.44 3.07 ;
      RECT 17.365 0.64 17.625 1.16 ;
      RECT 17.365 1.16 19.625 1.26 ;
      RECT 17.395 1.26 19.625 1.36 ;
      RECT 17.62 2.39 17.88 2.42 ;
      RECT 17.62 2.62 17.88 2.65 ;
      RECT 17.875 3.78 19.87 3.88 ;
      RECT 17.875 3.88 18.135 4.37 ;
      RECT 17.905 3.68 19.9 3.78 ;
      RECT 18.08 2.81 18.44 3.07 ;
      RECT 18.64 2.39 18.9 2.65 ;
      RECT 18.895 3.88 19.155 4.37 ;
      RECT 19.1 2.81 19.46 3.07 ;
      RECT 19.625 1.16 19.9 1.26 ;
      RECT 19.625 1.26 19.915 2.1 ;
      RECT 19.64 0.64 19.9 1.16 ;
      RECT 19.64 2.1 19.9 3.68 ;
      RECT 20.15 3.78 20.41 4.4 ;
      RECT 20.18 3.68 20.41 3.78 ;
      RECT 20.41 3.68 21.35 3.78 ;
      RECT 20.41 3.78 21.305 3.88 ;
      RECT 20.605 1.13 20.895 1.68 ;
      RECT 20.605 2.1 20.895 2.65 ;
      RECT 20.62 1.68 20.88 2.1 ;
      RECT 21.06 2.94 21.35 3.68 ;
      RECT 21.075 0.6 21.335 2.94 ;
      RECT 21.515 1.13 21.805 1.81 ;
      RECT 22.455 1.13 22.745 1.81 ;
      RECT 22.91 2.52 23.2 3.36 ;
      RECT 22.925 0.6 23.185 2.52 ;
      RECT 22.925 3.36 23.185 3.78 ;
      RECT 22.955 3.78 23.185 3.88 ;
      RECT 23.185 3.68 23.865 3.88 ;
      RECT 23.38 1.13 23.67 1.68 ;
      RECT 23.38 2.1 23.67 2.65 ;
      RECT 23.395 1.68 23.655 2.1 ;
      RECT 23.865 3.68 24.095 3.78 ;
      RECT 23.865 3.78 24.125 4.4 ;
      RECT 24.36 2.1 24.65 2.94 ;
      RECT 24.375 0.59 24.635 1.58 ;
      RECT 24.375 1.58 25.37 1.78 ;
      RECT 24.375 1.78 24.635 2.1 ;
      RECT 24.375 2.94 24.635 4.43 ;
      RECT 24.83 1.97 25.09 2 ;
      RECT 24.83 2 25.81 2.2 ;
      RECT 24.83 2.2 25.09 2.23 ;
      RECT 25.37 1.55 25.63 1.81 ;
      RECT 25.81 0.59 26.07 4.41 ;
      RECT 26.25 3.36 26.54 3.91 ;
      RECT 26.265 1.55 26.525 2.1 ;
      RECT 26.295 2.1 26.495 3.36 ;
      RECT 26.745 1.97 27.005 2 ;
      RECT 26.745 2 27.255 2.1 ;
      RECT 26.745 2.1 27.53 2.2 ;
      RECT 26.745 2.2 27.005 2.23 ;
      RECT 27.24 2.2 27.53 2.65 ;
      RECT 27.255 1.97 27.515 2.1 ;
      RECT 27.695 1.55 28.055 1.81 ;
      RECT 28.235 0.59 28.495 2 ;
      RECT 28.235 2 29.215 2.2 ;
      RECT 28.235 2.2 28.495 4.41 ;
      RECT 28.675 1.55 28.935 1.58 ;
      RECT 28.675 1.58 29.655 1.78 ;
      RECT 28.675 1.78 28.935 1.81 ;
      RECT 29.215 1.97 29.475 2.23 ;
      RECT 29.64 2.94 29.93 3.78 ;
      RECT 29.655 0.59 29.915 2.94 ;
      RECT 29.655 3.78 29.915 4.43 ;
    LAYER Metal2 ;
      RECT 0.1 0.2 30.595 0.44 ;
      RECT 0.1 0.44 0.125 2.08 ;
      RECT 0.1 2.08 0.835 2.12 ;
      RECT 0.1 2.12 0.125 4.18 ;
      RECT 0.1 4.18 30.62 4.84 ;
      RECT 0.58 0.74 0.835 0.94 ;
      RECT 0.58 1.58 0.835 1.78 ;
      RECT 0.58 2.42 10.55 2.5 ;
      RECT 0.58 2.5 29.885 2.62 ;
      RECT 0.79 3.26 29.93 3.46 ;
      RECT 0.835 0.44 20.135 1.28 ;
      RECT 0.835 1.28 10.585 1.36 ;
      RECT 0.835 1.36 10.55 2.42 ;
      RECT 0.835 2.62 29.885 3.26 ;
      RECT 0.835 3.46 29.885 4.18 ;
      RECT 11.35 1.28 19.37 2.5 ;
      RECT 20.135 0.44 29.885 1.36 ;
      RECT 20.17 1.36 29.885 2.08 ;
      RECT 20.17 2.08 30.595 2.12 ;
      RECT 20.17 2.12 29.885 2.5 ;
      RECT 29.885 0.74 30.14 0.94 ;
      RECT 29.885 1.58 30.14 1.78 ;
      RECT 29.885 2.42 30.14 2.62 ;
      RECT 30.595 0.2 30.62 4.18 ;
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
