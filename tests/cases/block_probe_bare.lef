# ======================================================================
# block_probe_bare.lef   Probe cell whose VPB pin has no shape
# ======================================================================

VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO chelvo_sc__probe_1
  CLASS CORE ;
  FOREIGN chelvo_sc__probe_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.110 1.135 0.370 1.825 ;
    END
  END A
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.480 1.605 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
  END VPB
END chelvo_sc__probe_1

END LIBRARY
