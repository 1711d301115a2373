VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.2 ;
END Metal2

LAYER Via2
  TYPE CUT ;
END Via2

LAYER Metal3
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  WIDTH 0.2 ;
END Metal3

LAYER Via3
  TYPE CUT ;
END Via3

LAYER Metal4
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  WIDTH 0.2 ;
END Metal4

Via Via2_XX DEFAULT
  LAYER Metal2 ;
    RECT -0.1 -0.1 0.1 0.1 ;
  LAYER Via2 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal3 ;
    RECT -0.1 -0.1 0.1 0.1 ;
END Via2_XX

VIARULE Via3Array GENERATE
  LAYER Metal3 ;
    ENCLOSURE 0.05 0.005 ;
  LAYER Via3 ;
    RECT -0.095 -0.095 0.095 0.095 ;
  LAYER Metal4 ;
    ENCLOSURE 0.05 0.005 ;
END Via3Array

END LIBRARY
