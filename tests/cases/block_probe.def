# ======================================================================
# block_probe.def   One placed probe cell beside one routed wire
# ======================================================================

VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN block_probe ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 8000 8000 ) ;

COMPONENTS 1 ;
    - probe chelvo_sc__probe_1 + PLACED ( 480 3330 ) N ;
END COMPONENTS

NETS 1 ;
    - w ( probe A )
      + ROUTED met1 ( 720 4810 ) ( 5280 * ) ;
END NETS

END DESIGN
