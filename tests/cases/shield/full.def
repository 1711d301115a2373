VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN shield_full ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 8000 ) ;
PINS 1 ;
- line + NET line + DIRECTION INPUT + USE SIGNAL ;
END PINS
SPECIALNETS 1 ;
- VSS
  + ROUTED Metal4 320 + SHAPE STRIPE ( 3740 500 ) ( 3740 6500 )
    NEW Metal4 320 + SHAPE STRIPE ( 6260 500 ) ( 6260 6500 )
    NEW Metal3 0 + SHAPE STRIPE ( 3740 500 ) Via3_YY
    NEW Metal3 0 + SHAPE STRIPE ( 6260 500 ) Via3_YY
  + USE GROUND ;
END SPECIALNETS
NETS 1 ;
- line ( PIN line )
  + ROUTED Metal4 ( 5000 6000 ) ( 5000 1000 ) Via3_YY ( 7000 * ) ;
END NETS
END DESIGN
