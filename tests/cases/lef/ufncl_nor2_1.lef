# Hand-made stand-in for the comparator tests until ufncl_nor2_1 is drawn: its class and pins, no shapes.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ufncl_nor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN ufncl_nor2_1 0 0 ;
  SIZE 3.36 BY 4.07 ;
  SYMMETRY X Y ;
  SITE ufncl_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
  END Y
END ufncl_nor2_1
END LIBRARY
