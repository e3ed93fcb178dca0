// ======================================================================
// lvs_flow_source.v   Probe block as write_verilog -include_pwr_gnd
// ======================================================================

module chelvo_block (A,
    Y,
    VGND,
    VPWR);
 input A;
 output Y;
 inout VGND;
 inout VPWR;

 chelvo_sc__probe_inv inv (.A(A),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(Y));
 chelvo_sc__probe_decap decap_0 (.VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 chelvo_sc__probe_decap decap_1 (.VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 chelvo_sc__probe_decap decap_2 (.VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 chelvo_sc__probe_tap tap_0 (.VGND(VGND),
    .VPWR(VPWR));
 chelvo_sc__probe_tap tap_1 (.VGND(VGND),
    .VPWR(VPWR));
endmodule
