* ======================================================================
* lvs_layout.spice   Hierarchical extraction of a block of two inverters
* ======================================================================

.subckt chelvo_sc__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.18525 pd=1.87 as=0.18525 ps=1.87 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.342 pd=2.97 as=0.342 ps=2.97 w=1.2 l=0.15
.ends

.subckt chelvo_block A VGND VPWR Y
Xchelvo_sc__inv_1_0 A VGND VGND VPWR VPWR n1
+ chelvo_sc__inv_1
Xchelvo_sc__inv_1_1 n1 VGND VGND VPWR VPWR Y chelvo_sc__inv_1
.ends
