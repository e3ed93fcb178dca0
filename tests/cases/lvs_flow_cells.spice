* ======================================================================
* lvs_flow_cells.spice   Schematics of the probe block's cells
* ======================================================================

.subckt chelvo_sc__probe_inv A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15
.ends

.subckt chelvo_sc__probe_decap VGND VNB VPB VPWR
XMN VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=1
XMP VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.87 l=1
.ends

.subckt chelvo_sc__probe_tap VGND VPWR
.ends
