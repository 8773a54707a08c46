// Avens behavioural model: schmitt_buf_lh
`timescale 1ns/1ps
`celldefine
module schmitt_buf_lh (
    A,
    X
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output X;
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
    inout  VPB;
    inout  VNB;
`else
    supply1 VPWR;
    supply0 VGND;
    supply1 VPB;
    supply0 VNB;
`endif
    assign X = A;
endmodule
`endcelldefine
