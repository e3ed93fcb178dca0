* ======================================================================
* bench_ports.spice   a21oi_1 ports in the extracted order
* ======================================================================

.subckt chelvo_sc__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
.ends
