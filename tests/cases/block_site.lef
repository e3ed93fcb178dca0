# ======================================================================
# block_site.lef   Site of the block flow tests
# ======================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE unit
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END unit

END LIBRARY
