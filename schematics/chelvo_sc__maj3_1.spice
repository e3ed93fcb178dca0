* chelvo_sc__maj3_1: X = (A & B) | (A & C) | (B & C)
* first stage Z = !maj(A,B,C) from the series pairs A-B, B-C and C-A in each network,
* nfet_01v8 0.42/0.15 and pfet_01v8_hvt 0.55/0.15, then X = !Z, nfet_01v8 0.65/0.15, pfet_01v8_hvt 1.00/0.15

.subckt chelvo_sc__maj3_1 A B C VGND VNB VPB VPWR X
XNA1 Z A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNB2 VGND B n2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC2 n2 C Z VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNC3 Z C n3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNA3 n3 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XNX VGND Z X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPA1 Z A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPB1 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPB2 VPWR B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPC2 p2 C Z VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPC3 Z C p3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPA3 p3 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
XPX VPWR Z X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
