* ======================================================================
* lvs_a21oi_1_layout.spice   Extracted a21oi_1, as the block holds it
* ======================================================================

.subckt chelvo_sc__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 a_119_55# A2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.091 pd=0.93 as=0.18525 ps=1.87 w=0.65 l=0.15
X1 a_36_391# A1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.154 pd=1.38 as=0.154 ps=1.38 w=1.1 l=0.15
X2 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 ad=0.18525 pd=1.87 as=0.091 ps=0.93 w=0.65 l=0.15
X3 VPWR A2 a_36_391# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.154 pd=1.38 as=0.2915 ps=2.73 w=1.1 l=0.15
X4 Y B1 a_36_391# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2915 pd=2.73 as=0.154 ps=1.38 w=1.1 l=0.15
X5 Y A1 a_119_55# VNB sky130_fd_pr__nfet_01v8 ad=0.091 pd=0.93 as=0.091 ps=0.93 w=0.65 l=0.15
.ends
