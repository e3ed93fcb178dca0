* ======================================================================
* lvs_flow_layout.spice   Probe block as ext2spice writes it
* ======================================================================

.subckt chelvo_sc__probe_inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1176 pd=1.4 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0 ps=0 w=0.42 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.336 pd=2.96 as=0.168 ps=1.48 w=1.2 l=0.15
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.168 pd=1.48 as=0 ps=0 w=1.2 l=0.15
.ends

.subckt chelvo_sc__probe_decap VGND VNB VPB VPWR
X0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 ad=0.154 pd=1.66 as=0.154 ps=1.66 w=0.55 l=1
X1 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2436 pd=2.3 as=0.2436 ps=2.3 w=0.87 l=1
.ends

.subckt chelvo_block A VGND VPWR Y
Xinv A VGND VGND VPWR VPWR Y chelvo_sc__probe_inv
Xdecap_0 VGND VGND VPWR VPWR chelvo_sc__probe_decap
Xdecap_1 VGND VGND VPWR VPWR chelvo_sc__probe_decap
Xdecap_2 VGND VGND VPWR VPWR chelvo_sc__probe_decap
.ends
