* chelvo_sc__fill_1: row filler, no device
* The wells are tied by the row's taps, not here.

.subckt chelvo_sc__fill_1 VGND VNB VPB VPWR
.ends
