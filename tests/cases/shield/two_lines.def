VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN shield_two_lines ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 8000 ) ;
PINS 2 ;
- good + NET good + DIRECTION INPUT + USE SIGNAL ;
- gapped + NET gapped + DIRECTION INPUT + USE SIGNAL ;
END PINS
SPECIALNETS 1 ;
- VSS
  + ROUTED Metal4 320 + SHAPE STRIPE ( 3740 500 ) ( 3740 6500 )
    NEW Metal4 320 + SHAPE STRIPE ( 6260 500 ) ( 6260 6500 )
    NEW Metal4 320 + SHAPE STRIPE ( 13740 500 ) ( 13740 3000 )
    NEW Metal4 320 + SHAPE STRIPE ( 13740 3420 ) ( 13740 6500 )
    NEW Metal4 320 + SHAPE STRIPE ( 16260 500 ) ( 16260 6500 )
  + USE GROUND ;
END SPECIALNETS
NETS 2 ;
- good ( PIN good )
  + ROUTED Metal4 ( 5000 6000 ) ( 5000 1000 ) ;
- gapped ( PIN gapped )
  + ROUTED Metal4 ( 15000 6000 ) ( 15000 1000 ) ;
END NETS
END DESIGN
