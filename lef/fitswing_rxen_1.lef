VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fitswing_rxen_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fitswing_rxen_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.095 1.44 1.395 1.74 ;
    END
  END A
  PIN EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.225 1.44 0.525 1.74 ;
    END
  END EN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.81 0.61 3.02 1.22 ;
        RECT 2.81 2.08 3.02 3.16 ;
        RECT 2.81 1.01 3.02 2.29 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.195 2.32 0.405 3.16 ;
        RECT 1.215 2.32 1.425 3.16 ;
        RECT 2.235 2.46 2.445 3.16 ;
        RECT 0.195 2.32 0.405 3.78 ;
        RECT 1.215 2.32 1.425 3.78 ;
        RECT 2.235 2.46 2.445 3.78 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.195 0.61 0.405 1.26 ;
        RECT 2.235 0.44 2.445 0.87 ;
        RECT 0.195 0 0.405 1.26 ;
        RECT 2.235 0 2.445 0.87 ;
        RECT 0 -0.22 3.36 0.22 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.215 0.61 1.425 1.26 ;
      RECT 0.705 2.32 0.915 3.16 ;
      RECT 1.725 0.44 1.935 0.87 ;
      RECT 1.725 2.46 1.935 3.16 ;
      RECT 1.755 1.44 2.055 1.74 ;
      RECT 2.33 1.44 2.63 1.74 ;
      RECT 0.705 1.05 0.915 2.53 ;
      RECT 1.215 0.61 1.425 1.26 ;
      RECT 0.705 1.05 2.055 1.26 ;
      RECT 1.755 1.05 2.055 1.44 ;
      RECT 1.715 0.575 1.925 0.785 ;
      RECT 1.675 0.535 1.965 0.825 ;
      RECT 1.675 2.415 1.965 2.705 ;
      RECT 1.715 2.455 1.925 2.665 ;
      RECT 2.275 1.395 2.565 1.685 ;
      RECT 2.315 1.435 2.525 1.645 ;
    LAYER Metal2 ;
      RECT 1.675 0.535 1.965 0.825 ;
      RECT 1.72 0.58 1.92 2.66 ;
      RECT 1.675 2.415 1.965 2.705 ;
      RECT 1.72 1.44 2.52 1.64 ;
      RECT 2.275 1.395 2.565 1.685 ;
    LAYER Via1 ;
      RECT 1.725 0.585 1.915 0.775 ;
      RECT 1.725 2.465 1.915 2.655 ;
      RECT 2.325 1.445 2.515 1.635 ;
  END
END fitswing_rxen_1

END LIBRARY
