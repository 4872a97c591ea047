# Hand-made LEF for the netcompare tests: a buffer, which the library does not hold yet, and a fill cell with the class and pins of the library's own.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ufncl_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ufncl_buf_1 0 0 ;
  SIZE 2.88 BY 4.07 ;
  SYMMETRY X Y ;
  SITE ufncl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.27 0.805 2.8 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 2.88 0.24 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 3.83 2.88 4.31 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.445 2.245 3.595 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0 -0.24 2.88 0.24 ;
        RECT 0 3.83 2.88 4.31 ;
  END
END ufncl_buf_1
MACRO ufncl_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN ufncl_fill_1 0 0 ;
  SIZE 0.48 BY 4.07 ;
  SYMMETRY X Y ;
  SITE ufncl_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0 -0.24 0.48 0.24 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0 0 0.48 1.83 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0 1.83 0.48 4.47 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0 3.83 0.48 4.31 ;
    END
  END VPWR
END ufncl_fill_1
END LIBRARY
