VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN shield_cross_metal5 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 8000 ) ;
SPECIALNETS 1 ;
- VSS
  + ROUTED Metal4 320 + SHAPE STRIPE ( 3740 500 ) ( 3740 6500 )
    NEW Metal4 320 + SHAPE STRIPE ( 6260 500 ) ( 6260 6500 )
  + USE GROUND ;
END SPECIALNETS
NETS 2 ;
- rx
  + ROUTED Metal5 ( 3000 3000 ) ( 7000 3000 ) ;
- line
  + ROUTED Metal4 ( 5000 6000 ) ( 5000 1000 ) ;
END NETS
END DESIGN
