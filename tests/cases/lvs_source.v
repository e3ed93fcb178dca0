// ======================================================================
// lvs_source.v   Routed netlist of two inverters, two taps and a fill
// ======================================================================

module chelvo_block (A,
    Y,
    VGND,
    VPWR);
 input A;
 output Y;
 inout VGND;
 inout VPWR;

 wire n1;

 chelvo_sc__tap_1 TAP_0 (.VGND(VGND),
    .VPWR(VPWR));
 chelvo_sc__tap_1 TAP_1 (.VGND(VGND),
    .VPWR(VPWR));
 chelvo_sc__fill_1 FILLER_0_0 (.VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR));
 chelvo_sc__inv_1 first (.A(A),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(n1));
 chelvo_sc__inv_1 second (.A(n1),
    .VGND(VGND),
    .VNB(VGND),
    .VPB(VPWR),
    .VPWR(VPWR),
    .Y(Y));
endmodule
