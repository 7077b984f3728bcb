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
        RECT 0.905 1.115 2.215 1.405 ;
        RECT 0.905 1.405 1.195 3.085 ;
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
      RECT 0.1 0.2 2.47 0.86 ;
      RECT 0.1 0.86 0.125 4.18 ;
      RECT 0.1 4.18 2.78 4.84 ;
      RECT 0.58 1.955 0.695 2.245 ;
      RECT 0.835 3.34 2.78 4.18 ;
      RECT 1.45 1.66 2.78 3.34 ;
      RECT 2.47 0.2 2.78 1.66 ;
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
