# ======================================================================
# block_probe.lef   One-site cell with a signal pin and body pins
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
    PORT
      LAYER nwell ;
        RECT -0.190 1.605 0.670 3.520 ;
    END
  END VPB
END chelvo_sc__probe_1

END LIBRARY
