MACRO gate_case_fill
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.48 BY 5.04 ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.48 0.22 ;
    END
  END VSS
END gate_case_fill
END LIBRARY
