// Avens behavioural model: fa_ptl6 (three two-device muxes; B_N, CIN_N are the complements of B, CIN)
`timescale 1ns/1ps
`celldefine
module fa_ptl6 (
    A,
    B,
    B_N,
    CIN,
    CIN_N,
    SUM,
    COUT
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  B_N;
    input  CIN;
    input  CIN_N;
    output SUM;
    output COUT;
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
    wire x = A ? B_N : B;
    assign SUM = x ? CIN_N : CIN;
    assign COUT = x ? CIN : A;
endmodule
`endcelldefine
