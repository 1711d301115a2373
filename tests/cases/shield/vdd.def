VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN shield_vdd ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 10000 8000 ) ;
PINS 1 ;
- line + NET line + DIRECTION INPUT + USE SIGNAL ;
END PINS
SPECIALNETS 2 ;
- VDD
  + ROUTED Metal4 320 + SHAPE STRIPE ( 3740 500 ) ( 3740 6500 )
  + USE POWER ;
- VSS
  + ROUTED Metal4 320 + SHAPE STRIPE ( 6260 500 ) ( 6260 6500 )
  + USE GROUND ;
END SPECIALNETS
NETS 1 ;
- line ( PIN line )
  + ROUTED Metal4 ( 5000 6000 ) ( 5000 1000 ) Via3_YY ( 7000 * ) ;
END NETS
END DESIGN
