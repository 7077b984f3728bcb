# A 5 nm narrower than M2_W, its left edge moved in: fails
VERSION 5.8 ;
MACRO scr_c2_1
  CLASS CORE ;
  SIZE 4.320 BY 5.040 ;
  PIN A
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.385 1.115 0.580 3.925 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 3.740 1.115 3.940 3.925 ;
    END
  END B
END scr_c2_1

MACRO scr_wchb_1
  CLASS CORE ;
  SIZE 18.240 BY 5.040 ;
  PIN L0
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.380 1.115 0.580 3.925 ;
    END
  END L0
  PIN RE
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.380 1.115 0.580 3.925 ;
        RECT 17.660 1.115 17.860 3.925 ;
    END
  END RE
END scr_wchb_1
END LIBRARY
