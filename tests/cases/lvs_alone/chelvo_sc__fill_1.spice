* ======================================================================
* chelvo_sc__fill_1.spice   fill_1 extracted alone, no device
* ======================================================================

.subckt chelvo_sc__fill_1 VGND VNB VPB VPWR
.ends
