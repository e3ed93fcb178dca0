* ======================================================================
* lvs_schematics.spice   Schematics of inv_1, tap_1 and fill_1
* ======================================================================

.subckt chelvo_sc__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15
.ends

.subckt chelvo_sc__tap_1 VGND VPWR
.ends

.subckt chelvo_sc__fill_1 VGND VNB VPB VPWR
.ends
