* chelvo_sc__decap_4: decoupling between VPWR and VGND
* nfet_01v8 0.64/1.09 with its gate on VPWR, pfet_01v8_hvt 1.27/1.03 with its gate on VGND,
* each with source and drain on its own rail, sized for the 3.33 um row in four sites

.subckt chelvo_sc__decap_4 VGND VNB VPB VPWR
XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=1.09
XMP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.27 l=1.03
.ends
