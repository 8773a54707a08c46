// Avens avens_s10s: every cell of the library, behaviour from models/, specify delays (ns) from the
// tt 0.5 V Liberty at its middle table point.  Power pins under USE_POWER_PINS.
`timescale 1ns/1ps

// Avens behavioural model: inv_1
`celldefine
module avens_s10s__inv_1 (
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
        (A -=> Y) = (92.47, 86.75);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: inv_2
`celldefine
module avens_s10s__inv_2 (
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
        (A -=> Y) = (73.53, 73.28);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: inv_4
`celldefine
module avens_s10s__inv_4 (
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
        (A -=> Y) = (66.02, 67.95);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: buf_1
`celldefine
module avens_s10s__buf_1 (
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
        (A +=> X) = (131.8, 131.7);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: tieh
`celldefine
module avens_s10s__tieh (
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
module avens_s10s__tiel (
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
module avens_s10s__xor2 (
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
        (A => X) = (201.7, 210.2);
        (B => X) = (202.5, 151.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: xnor2
`celldefine
module avens_s10s__xnor2 (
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
        (A => Y) = (183.9, 185.2);
        (B => Y) = (199.1, 154.8);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: ha
`celldefine
module avens_s10s__ha (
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
        (A => SUM) = (204.8, 211.5);
        (B => SUM) = (209.2, 155.4);
        (A +=> COUT) = (175.9, 141);
        (B +=> COUT) = (186.2, 145.9);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: maj3
`celldefine
module avens_s10s__maj3 (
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
        (A +=> X) = (206.7, 252.2);
        (B +=> X) = (199.3, 249.9);
        (C +=> X) = (190.5, 230.7);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: tinv
`celldefine
module avens_s10s__tinv (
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
        (A -=> Z) = (150.3, 123.2);
        (EN => Z) = (190.5, 132.1);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: fa_mirror28
`celldefine
module avens_s10s__fa_mirror28 (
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
        (A => SUM) = (434.9, 389.6);
        (B => SUM) = (437.4, 379.7);
        (CIN => SUM) = (402.3, 355.7);
        (A +=> COUT) = (254.7, 329);
        (B +=> COUT) = (247.6, 325.5);
        (CIN +=> COUT) = (236.3, 303.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_inv
`celldefine
module avens_s10s__schmitt_inv (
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
        (A -=> Y) = (252.6, 162.2);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_buf
`celldefine
module avens_s10s__schmitt_buf (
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
        (A +=> X) = (216, 300.3);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_buf_lh
`celldefine
module avens_s10s__schmitt_buf_lh (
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
        (A +=> X) = (138.5, 389.7);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_buf_hl
`celldefine
module avens_s10s__schmitt_buf_hl (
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
        (A +=> X) = (216.6, 292.2);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: xor_3t
`celldefine
module avens_s10s__xor_3t (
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
module avens_s10s__gdi_f1 (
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
module avens_s10s__gdi_f2 (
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
module avens_s10s__fa_ptl8 (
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
module avens_s10s__fa_ptl8r (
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
module avens_s10s__fa_ptl6 (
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
module avens_s10s__fa_ptl10 (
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
module avens_s10s__fa_gdi12 (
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
module avens_s10s__fa_serf (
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
module avens_s10s__fa_tgh21 (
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
        (A => SUM) = (567.2, 416.5);
        (B => SUM) = (560.2, 306.8);
        (CIN => SUM) = (225.4, 106.8);
        (A +=> COUT) = (445.9, 306.8);
        (B +=> COUT) = (358.3, 457.3);
        (CIN +=> COUT) = (105.8, 102.4);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: fa_tgh25
`celldefine
module avens_s10s__fa_tgh25 (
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
        (A => SUM) = (600, 458.7);
        (B => SUM) = (590, 327.6);
        (CIN => SUM) = (213.6, 101);
        (A +=> COUT) = (631.3, 453.6);
        (B +=> COUT) = (505.4, 615.6);
        (CIN +=> COUT) = (273.2, 240.2);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: fa_tg20
`celldefine
module avens_s10s__fa_tg20 (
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
        (A => SUM) = (500.2, 293.8);
        (B => SUM) = (488.8, 306.8);
        (CIN => SUM) = (213.5, 145.9);
        (A +=> COUT) = (407.3, 301.1);
        (B +=> COUT) = (244, 377);
        (CIN +=> COUT) = (101.2, 65.79);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: nand2_1
`celldefine
module avens_s10s__nand2_1 (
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
        (A -=> Y) = (100, 125.4);
        (B -=> Y) = (96.87, 116.1);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: nand2_2
`celldefine
module avens_s10s__nand2_2 (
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
        (A -=> Y) = (85.51, 105.6);
        (B -=> Y) = (82.38, 96.36);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: nor2_1
`celldefine
module avens_s10s__nor2_1 (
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
        (A -=> Y) = (170.8, 83.75);
        (B -=> Y) = (148.4, 81.73);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: aoi21_1
`celldefine
module avens_s10s__aoi21_1 (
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
        (A1 -=> Y) = (186.9, 128.9);
        (A2 -=> Y) = (196.1, 138.5);
        (B1 -=> Y) = (162.1, 82.87);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: oai21_1
`celldefine
module avens_s10s__oai21_1 (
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
        (A1 -=> Y) = (164.7, 130.7);
        (A2 -=> Y) = (187.5, 137.4);
        (B1 -=> Y) = (97.4, 123.9);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: mux2_1
`celldefine
module avens_s10s__mux2_1 (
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
        (A0 +=> X) = (226.8, 288.4);
        (A1 +=> X) = (203.7, 241.7);
        (S => X) = (284.1, 327.6);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: inv_8
`celldefine
module avens_s10s__inv_8 (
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
        (A -=> Y) = (61.4, 65.12);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: clkbuf_1
`celldefine
module avens_s10s__clkbuf_1 (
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
        (A +=> X) = (131.8, 131.7);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: dlxtp_1 (positive transparent latch)
`celldefine
module avens_s10s__dlxtp_1 (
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
        (posedge GATE => (Q +: D)) = (226.1, 278.7);
        (D +=> Q) = (223.2, 251.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: dfxtp_1 (positive-edge D flip-flop)
`celldefine
module avens_s10s__dfxtp_1 (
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
        (posedge CLK => (Q +: D)) = (222.1, 303.9);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: tap
`celldefine
module avens_s10s__tap (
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
module avens_s10s__fill_1 (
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
module avens_s10s__fill_2 (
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
module avens_s10s__fill_4 (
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
module avens_s10s__fill_8 (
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
