VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN shield_horizontal ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 8000 10000 ) ;
SPECIALNETS 1 ;
- VSS
  + ROUTED Metal4 320 + SHAPE STRIPE ( 500 2740 ) ( 6500 2740 )
    NEW Metal4 320 + SHAPE STRIPE ( 500 5260 ) ( 3000 5260 )
    NEW Metal4 320 + SHAPE STRIPE ( 3420 5260 ) ( 6500 5260 )
  + USE GROUND ;
END SPECIALNETS
NETS 1 ;
- line
  + ROUTED Metal4 ( 1000 4000 ) ( 6000 4000 ) ;
END NETS
END DESIGN
