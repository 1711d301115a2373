VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fitswing_rxen_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fitswing_rxen_1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.4 1.395 1.7 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 1.4 0.525 1.7 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.215 0.61 1.425 1.22 ;
        RECT 0.705 2.36 0.915 3.16 ;
        RECT 0.705 1.01 0.915 2.57 ;
        RECT 0.705 1.01 1.425 1.22 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.195 2.36 0.405 3.16 ;
        RECT 1.215 2.36 1.425 3.16 ;
        RECT 0.195 2.36 0.405 3.78 ;
        RECT 1.215 2.36 1.425 3.78 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.195 0.61 0.405 1.22 ;
        RECT 0.195 0 0.405 1.22 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
END fitswing_rxen_1

END LIBRARY
