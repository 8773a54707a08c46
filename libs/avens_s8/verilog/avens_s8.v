// Avens avens_s8: every cell of the library, behaviour from models/, specify delays (ns) from the
// tt 0.5 V Liberty at its middle table point.  Power pins under USE_POWER_PINS.
`timescale 1ns/1ps

// Avens behavioural model: inv_1
`celldefine
module avens_s8__inv_1 (
    A,
    Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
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
    assign Y = ~A;
    specify
        (A -=> Y) = (94.25, 97.16);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: inv_2
`celldefine
module avens_s8__inv_2 (
    A,
    Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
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
    assign Y = ~A;
    specify
        (A -=> Y) = (74.07, 78.69);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: inv_4
`celldefine
module avens_s8__inv_4 (
    A,
    Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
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
    assign Y = ~A;
    specify
        (A -=> Y) = (65.7, 71.07);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: buf_1
`celldefine
module avens_s8__buf_1 (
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
    specify
        (A +=> X) = (137.5, 136.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: tieh
`celldefine
module avens_s8__tieh (
    HI
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output HI;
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
    assign HI = 1'b1;
endmodule
`endcelldefine

// Avens behavioural model: tiel
`celldefine
module avens_s8__tiel (
    LO
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    output LO;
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
    assign LO = 1'b0;
endmodule
`endcelldefine

// Avens behavioural model: xor2
`celldefine
module avens_s8__xor2 (
    A,
    B,
    X
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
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
    assign X = A ^ B;
    specify
        (A -=> X) = (189.1, 176.5);
        (A +=> X) = (208.2, 201.5);
        (B -=> X) = (199.2, 190);
        (B +=> X) = (203.7, 182.1);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: xnor2
`celldefine
module avens_s8__xnor2 (
    A,
    B,
    Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    output Y;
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
    assign Y = ~(A ^ B);
    specify
        (A -=> Y) = (179.4, 186.3);
        (A +=> Y) = (199.4, 216.2);
        (B -=> Y) = (197.6, 195.1);
        (B +=> Y) = (188.3, 206.3);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: ha
`celldefine
module avens_s8__ha (
    A,
    B,
    SUM,
    COUT
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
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
    assign SUM  = A ^ B;
    assign COUT = A & B;
    specify
        (A -=> SUM) = (192.9, 179.8);
        (A +=> SUM) = (211.3, 202.9);
        (B -=> SUM) = (205.5, 195.4);
        (B +=> SUM) = (206.4, 183.3);
        (A +=> COUT) = (192.7, 147.5);
        (B +=> COUT) = (203.9, 151.3);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: maj3
`celldefine
module avens_s8__maj3 (
    A,
    B,
    C,
    X
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  C;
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
    assign X = (A & B) | (A & C) | (B & C);
    specify
        (A +=> X) = (232.1, 242.1);
        (B +=> X) = (224.3, 243.2);
        (C +=> X) = (212.3, 223.6);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: tinv
`celldefine
module avens_s8__tinv (
    A,
    EN,
    Z
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  EN;
    output Z;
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
    notif1 (Z, A, EN);
    specify
        (A -=> Z) = (152.1, 157.2);
        (EN -=> Z) = (-0.5586, 91.31);
        (EN +=> Z) = (199.7, 167.8);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: fa_mirror28
`celldefine
module avens_s8__fa_mirror28 (
    A,
    B,
    CIN,
    SUM,
    COUT
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  CIN;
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
    assign SUM  = A ^ B ^ CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    specify
        (A -=> SUM) = (429.5, 419.9);
        (A +=> SUM) = (329.6, 331.5);
        (B -=> SUM) = (437.3, 410.5);
        (B +=> SUM) = (321.6, 315.7);
        (CIN -=> SUM) = (405.5, 380.9);
        (CIN +=> SUM) = (309.7, 295.2);
        (A +=> COUT) = (295.8, 316.8);
        (B +=> COUT) = (288.3, 317);
        (CIN +=> COUT) = (272.2, 293.8);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_inv
`celldefine
module avens_s8__schmitt_inv (
    A,
    Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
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
    assign Y = ~A;
    specify
        (A -=> Y) = (247.3, 216.9);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_buf
`celldefine
module avens_s8__schmitt_buf (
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
    specify
        (A +=> X) = (248.5, 279.1);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_buf_lh
`celldefine
module avens_s8__schmitt_buf_lh (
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
    specify
        (A +=> X) = (183.2, 409.4);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_buf_hl
`celldefine
module avens_s8__schmitt_buf_hl (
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
    specify
        (A +=> X) = (284.1, 324.4);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: xor_3t
`celldefine
module avens_s8__xor_3t (
    A,
    B,
    X
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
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
    assign X = A ^ B;
endmodule
`endcelldefine

// Avens behavioural model: gdi_f1
`celldefine
module avens_s8__gdi_f1 (
    G,
    P,
    Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  G;
    input  P;
    output Y;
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
    assign Y = ~G & P;
endmodule
`endcelldefine

// Avens behavioural model: gdi_f2
`celldefine
module avens_s8__gdi_f2 (
    G,
    N,
    Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  G;
    input  N;
    output Y;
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
    assign Y = ~G | N;
endmodule
`endcelldefine

// Avens behavioural model: fa_ptl8
`celldefine
module avens_s8__fa_ptl8 (
    A,
    B,
    CIN,
    SUM,
    COUT
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  CIN;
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
    assign SUM = A ^ B ^ CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
endmodule
`endcelldefine

// Avens behavioural model: fa_ptl8r
`celldefine
module avens_s8__fa_ptl8r (
    A,
    B,
    CIN,
    SUM,
    COUT
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  CIN;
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
    assign SUM = A ^ B ^ CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
endmodule
`endcelldefine

// Avens behavioural model: fa_ptl6 (three two-device muxes; B_N, CIN_N are the complements of B, CIN)
`celldefine
module avens_s8__fa_ptl6 (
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

// Avens behavioural model: fa_ptl10
`celldefine
module avens_s8__fa_ptl10 (
    A,
    B,
    CIN,
    SUM,
    COUT
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  CIN;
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
    assign SUM = A ^ B ^ CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
endmodule
`endcelldefine

// Avens behavioural model: fa_gdi12
`celldefine
module avens_s8__fa_gdi12 (
    A,
    B,
    CIN,
    SUM,
    COUT
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  CIN;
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
    assign SUM = A ^ B ^ CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
endmodule
`endcelldefine

// Avens behavioural model: fa_serf
`celldefine
module avens_s8__fa_serf (
    A,
    B,
    CIN,
    SUM,
    COUT
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  CIN;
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
    assign SUM = A ^ B ^ CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
endmodule
`endcelldefine

// Avens behavioural model: fa_tgh21
`celldefine
module avens_s8__fa_tgh21 (
    A,
    B,
    CIN,
    SUM,
    COUT
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  CIN;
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
    assign SUM  = A ^ B ^ CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    specify
        (A -=> SUM) = (641.6, 552.4);
        (A +=> SUM) = (677, 517);
        (B -=> SUM) = (658, 544.2);
        (B +=> SUM) = (668.1, 531.4);
        (CIN -=> SUM) = (318.5, 160.1);
        (CIN +=> SUM) = (108.2, 82.51);
        (A +=> COUT) = (536.1, 526.4);
        (B +=> COUT) = (527.3, 542.3);
        (CIN +=> COUT) = (142.8, 141.3);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: fa_tgh25
`celldefine
module avens_s8__fa_tgh25 (
    A,
    B,
    CIN,
    SUM,
    COUT
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  CIN;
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
    assign SUM  = A ^ B ^ CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    specify
        (A -=> SUM) = (699.9, 629.6);
        (A +=> SUM) = (742.5, 586.8);
        (B -=> SUM) = (716.2, 621.6);
        (B +=> SUM) = (733.4, 601.6);
        (CIN -=> SUM) = (298.5, 153.1);
        (CIN +=> SUM) = (107.2, 82.03);
        (A +=> COUT) = (786.1, 714.5);
        (B +=> COUT) = (774.1, 731.5);
        (CIN +=> COUT) = (339.3, 284.3);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: fa_tg20
`celldefine
module avens_s8__fa_tg20 (
    A,
    B,
    CIN,
    SUM,
    COUT
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    input  CIN;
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
    assign SUM  = A ^ B ^ CIN;
    assign COUT = (A & B) | (A & CIN) | (B & CIN);
    specify
        (A -=> SUM) = (438.3, 483.7);
        (A +=> SUM) = (593.6, 407.2);
        (B -=> SUM) = (624.4, 438.5);
        (B +=> SUM) = (405, 515);
        (CIN -=> SUM) = (270.3, 178.7);
        (CIN +=> SUM) = (113.6, 85.67);
        (A +=> COUT) = (489.2, 407.4);
        (B +=> COUT) = (368.4, 480.3);
        (CIN +=> COUT) = (121.8, 89.96);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: nand2_1
`celldefine
module avens_s8__nand2_1 (
    A,
    B,
    Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    output Y;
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
    assign Y = ~(A & B);
    specify
        (A -=> Y) = (103.1, 166.3);
        (B -=> Y) = (100.9, 156.6);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: nand2_2
`celldefine
module avens_s8__nand2_2 (
    A,
    B,
    Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    output Y;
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
    assign Y = ~(A & B);
    specify
        (A -=> Y) = (85.85, 130.7);
        (B -=> Y) = (83.7, 121.2);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: nor2_1
`celldefine
module avens_s8__nor2_1 (
    A,
    B,
    Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    input  B;
    output Y;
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
    assign Y = ~(A | B);
    specify
        (A -=> Y) = (171.7, 102.2);
        (B -=> Y) = (153.7, 99.2);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: aoi21_1
`celldefine
module avens_s8__aoi21_1 (
    A1,
    A2,
    B1,
    Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A1;
    input  A2;
    input  B1;
    output Y;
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
    assign Y = ~((A1 & A2) | B1);
    specify
        (A1 -=> Y) = (187.8, 175.9);
        (A2 -=> Y) = (194.2, 186.3);
        (B1 -=> Y) = (165.6, 101.3);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: oai21_1
`celldefine
module avens_s8__oai21_1 (
    A1,
    A2,
    B1,
    Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A1;
    input  A2;
    input  B1;
    output Y;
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
    assign Y = ~((A1 | A2) & B1);
    specify
        (A1 -=> Y) = (166.6, 174.1);
        (A2 -=> Y) = (185.1, 183.1);
        (B1 -=> Y) = (101.7, 167.6);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: mux2_1
`celldefine
module avens_s8__mux2_1 (
    A0,
    A1,
    S,
    X
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A0;
    input  A1;
    input  S;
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
    assign X = S ? A1 : A0;
    specify
        (A0 +=> X) = (263.4, 281.4);
        (A1 +=> X) = (232.9, 238.1);
        (S -=> X) = (314.1, 328);
        (S +=> X) = (233.3, 233.6);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: inv_8
`celldefine
module avens_s8__inv_8 (
    A,
    Y
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  A;
    output Y;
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
    assign Y = ~A;
    specify
        (A -=> Y) = (60.43, 67.24);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: clkbuf_1
`celldefine
module avens_s8__clkbuf_1 (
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
    specify
        (A +=> X) = (137.5, 136.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: dlxtp_1 (positive transparent latch)
`celldefine
module avens_s8__dlxtp_1 (
    D,
    GATE,
    Q
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  D;
    input  GATE;
    output Q;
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
    reg q;
    always @(D or GATE)
        if (GATE) q <= D;
    assign Q = q;
    specify
        (posedge GATE => (Q +: D)) = (250.1, 283.7);
        (D +=> Q) = (248.2, 245.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: dfxtp_1 (positive-edge D flip-flop)
`celldefine
module avens_s8__dfxtp_1 (
    CLK,
    D,
    Q
`ifdef USE_POWER_PINS
    , VPWR, VGND, VPB, VNB
`endif
);
    input  CLK;
    input  D;
    output Q;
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
    reg q;
    always @(posedge CLK)
        q <= D;
    assign Q = q;
    specify
        (posedge CLK => (Q +: D)) = (244.6, 314.7);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: tap
`celldefine
module avens_s8__tap (
`ifdef USE_POWER_PINS
    VPWR, VGND
`endif
);
`ifdef USE_POWER_PINS
    inout  VPWR;
    inout  VGND;
`else
    supply1 VPWR;
    supply0 VGND;
`endif
    // No contents.
endmodule
`endcelldefine

// Avens behavioural model: fill_1
`celldefine
module avens_s8__fill_1 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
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
    // No contents.
endmodule
`endcelldefine

// Avens behavioural model: fill_2
`celldefine
module avens_s8__fill_2 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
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
    // No contents.
endmodule
`endcelldefine

// Avens behavioural model: fill_4
`celldefine
module avens_s8__fill_4 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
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
    // No contents.
endmodule
`endcelldefine

// Avens behavioural model: fill_8
`celldefine
module avens_s8__fill_8 (
`ifdef USE_POWER_PINS
    VPWR, VGND, VPB, VNB
`endif
);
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
    // No contents.
endmodule
`endcelldefine
