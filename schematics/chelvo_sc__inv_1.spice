* chelvo_sc__inv_1: Y = !A
* nfet 0.65/0.15, pfet_01v8_hvt 1.20/0.15, sized for the 3.33 um row

.subckt chelvo_sc__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15
.ends
