* ======================================================================
* chelvo_sc__tap_1.spice   tap_1 extracted alone, no device
* ======================================================================

.subckt chelvo_sc__tap_1 VGND VPWR
.ends
