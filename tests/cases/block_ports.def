# ======================================================================
# block_ports.def   Supply pin of one port over two met2 straps
# ======================================================================

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_ports ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 8000 8000 ) ;

PINS 1 ;
    - VPWR + NET VPWR + SPECIAL + DIRECTION INOUT + USE POWER
      + PORT
        + LAYER met2 ( -70 -3000 ) ( 70 3000 )
        + LAYER met2 ( 4730 -3000 ) ( 4870 3000 )
        + FIXED ( 1200 4000 ) N ;
END PINS

SPECIALNETS 1 ;
    - VPWR ( PIN VPWR ) + USE POWER
      + ROUTED met2 140 + SHAPE STRIPE ( 1200 1000 ) ( 1200 7000 )
      NEW met2 140 + SHAPE STRIPE ( 6000 1000 ) ( 6000 7000 ) ;
END SPECIALNETS

END DESIGN
