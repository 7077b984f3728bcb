# A LEF abstract of syn_wchb, the pipeline stage written for the tests of skald.libcheck
# (tests/cases/stage/syn_wchb.spice): its pins with their directions and use, and a SIZE
# whose area is the one the test Liberty syn_wchb_typ.lib states (21 sites of 0.48 um by
# the 5.04 um row); no geometry beyond what the check reads (MACRO, SIZE, PIN, DIRECTION, USE).
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO syn_wchb
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 10.08 BY 5.04 ;
  SYMMETRY X Y ;
  PIN L0
    DIRECTION INPUT ;
    USE SIGNAL ;
  END L0
  PIN L1
    DIRECTION INPUT ;
    USE SIGNAL ;
  END L1
  PIN RE
    DIRECTION INPUT ;
    USE SIGNAL ;
  END RE
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
  END RN
  PIN R0
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END R0
  PIN R1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END R1
  PIN LE
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END LE
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
  END VSS
END syn_wchb
END LIBRARY
