* chelvo_sc__a21oi_1: Y = !((A1 & A2) | B1)
* nfet_01v8 0.65/0.15 each, A1 above A2 in the series pair
* pfet_01v8_hvt 1.10/0.15 each, A1 and A2 in parallel above B1
* sized for the 3.33 um row in four sites

.subckt chelvo_sc__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
XMA1 Y A1 n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMA2 n A2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMB1 Y B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA1 p A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.1 l=0.15
XPA2 p A2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.1 l=0.15
XPB1 Y B1 p VPB sky130_fd_pr__pfet_01v8_hvt w=1.1 l=0.15
.ends
