* chelvo_sc__tap_1: well ties, no device
* The n-well is tied to VPWR and the substrate to VGND inside the cell.

.subckt chelvo_sc__tap_1 VGND VPWR
.ends
