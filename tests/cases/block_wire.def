# ======================================================================
# block_wire.def   met1 wire, via and met2 wire to one pin
# ======================================================================

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_wire ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 8000 8000 ) ;

PINS 1 ;
    - w + NET w + DIRECTION INPUT + USE SIGNAL
      + PORT
        + LAYER met2 ( -70 -200 ) ( 70 200 )
        + PLACED ( 5280 7800 ) N ;
END PINS

NETS 1 ;
    - w ( PIN w )
      + ROUTED met1 ( 1000 2035 ) ( 5280 * )
      NEW met2 ( 5280 2035 ) M1M2_PR
      NEW met2 ( 5280 2035 ) ( * 8000 ) ;
END NETS

END DESIGN
