// Avens avens_s12s: every cell of the library, behaviour from models/, specify delays (ns) from the
// tt 0.5 V Liberty at its middle table point.  Power pins under USE_POWER_PINS.
`timescale 1ns/1ps

// Avens behavioural model: inv_1
`celldefine
module avens_s12s__inv_1 (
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
        (A -=> Y) = (76.95, 76.63);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: inv_2
`celldefine
module avens_s12s__inv_2 (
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
        (A -=> Y) = (65.11, 67.9);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: inv_4
`celldefine
module avens_s12s__inv_4 (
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
        (A -=> Y) = (59.3, 64.34);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: buf_1
`celldefine
module avens_s12s__buf_1 (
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
        (A +=> X) = (111.4, 110.3);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: tieh
`celldefine
module avens_s12s__tieh (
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
module avens_s12s__tiel (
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
module avens_s12s__xor2 (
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
        (A => X) = (161.9, 169.9);
        (B => X) = (157.7, 151.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: xnor2
`celldefine
module avens_s12s__xnor2 (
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
        (A => Y) = (162.5, 159.2);
        (B => Y) = (152.3, 152.8);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: ha
`celldefine
module avens_s12s__ha (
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
        (A => SUM) = (164.3, 170.9);
        (B => SUM) = (162.7, 140.5);
        (A +=> COUT) = (154.3, 120.5);
        (B +=> COUT) = (164.7, 124.6);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: maj3
`celldefine
module avens_s12s__maj3 (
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
        (A +=> X) = (184, 199.6);
        (B +=> X) = (176, 197.4);
        (C +=> X) = (168.7, 183.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: tinv
`celldefine
module avens_s12s__tinv (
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
        (A -=> Z) = (115.4, 108.9);
        (EN => Z) = (149.3, 118.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: fa_mirror28
`celldefine
module avens_s12s__fa_mirror28 (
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
        (A => SUM) = (448.4, 385);
        (B => SUM) = (448.6, 374.6);
        (CIN => SUM) = (414.3, 352.9);
        (A +=> COUT) = (239.5, 342.2);
        (B +=> COUT) = (232.2, 336.1);
        (CIN +=> COUT) = (222.8, 314.3);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_inv
`celldefine
module avens_s12s__schmitt_inv (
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
        (A -=> Y) = (186.7, 135.6);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_buf
`celldefine
module avens_s12s__schmitt_buf (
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
        (A +=> X) = (183.9, 239.2);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_buf_lh
`celldefine
module avens_s12s__schmitt_buf_lh (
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
        (A +=> X) = (140.7, 405.6);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_buf_hl
`celldefine
module avens_s12s__schmitt_buf_hl (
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
        (A +=> X) = (222.4, 303.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: xor_3t
`celldefine
module avens_s12s__xor_3t (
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
        (A => X) = (73.93, 75.25);
        (B => X) = (98.45, 213.2);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: gdi_f1
`celldefine
module avens_s12s__gdi_f1 (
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
module avens_s12s__gdi_f2 (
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
module avens_s12s__fa_ptl8 (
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
module avens_s12s__fa_ptl8r (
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
module avens_s12s__fa_ptl6 (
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
module avens_s12s__fa_ptl10 (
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
module avens_s12s__fa_gdi12 (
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
module avens_s12s__fa_serf (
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
module avens_s12s__fa_tgh21 (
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
        (A => SUM) = (587.1, 429.8);
        (B => SUM) = (578.6, 316.4);
        (CIN => SUM) = (220.1, 88.7);
        (A +=> COUT) = (464, 316.3);
        (B +=> COUT) = (367.4, 473.7);
        (CIN +=> COUT) = (90.03, 91.86);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: fa_tgh25
`celldefine
module avens_s12s__fa_tgh25 (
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
        (A => SUM) = (622.6, 476.3);
        (B => SUM) = (610.5, 338);
        (CIN => SUM) = (212.7, 85.8);
        (A +=> COUT) = (654.4, 472.7);
        (B +=> COUT) = (527.4, 645.3);
        (CIN +=> COUT) = (260.2, 238.8);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: fa_tg20
`celldefine
module avens_s12s__fa_tg20 (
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
        (A => SUM) = (496.5, 295.3);
        (B => SUM) = (504.4, 309.6);
        (CIN => SUM) = (200.9, 120.8);
        (A +=> COUT) = (406.2, 299.1);
        (B +=> COUT) = (242.2, 388.9);
        (CIN +=> COUT) = (81.29, 53.22);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: nand2_1
`celldefine
module avens_s12s__nand2_1 (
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
        (A -=> Y) = (83.27, 106.9);
        (B -=> Y) = (80.54, 97.34);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: nand2_2
`celldefine
module avens_s12s__nand2_2 (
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
        (A -=> Y) = (74.65, 94.03);
        (B -=> Y) = (71.97, 84.6);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: nor2_1
`celldefine
module avens_s12s__nor2_1 (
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
        (A -=> Y) = (129, 75.86);
        (B -=> Y) = (109.2, 73.95);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: aoi21_1
`celldefine
module avens_s12s__aoi21_1 (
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
        (A1 -=> Y) = (140.6, 108.1);
        (A2 -=> Y) = (148.2, 117.7);
        (B1 -=> Y) = (119.5, 74.78);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: oai21_1
`celldefine
module avens_s12s__oai21_1 (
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
        (A1 -=> Y) = (126.3, 123.8);
        (A2 -=> Y) = (144, 130.9);
        (B1 -=> Y) = (85.61, 117.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: mux2_1
`celldefine
module avens_s12s__mux2_1 (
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
        (A0 +=> X) = (199.4, 224.4);
        (A1 +=> X) = (178.1, 188.1);
        (S => X) = (243.5, 259.9);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: inv_8
`celldefine
module avens_s12s__inv_8 (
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
        (A -=> Y) = (55.48, 62.07);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: clkbuf_1
`celldefine
module avens_s12s__clkbuf_1 (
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
        (A +=> X) = (111.4, 110.3);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: dlxtp_1 (positive transparent latch)
`celldefine
module avens_s12s__dlxtp_1 (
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
        (posedge GATE => (Q +: D)) = (200, 225.3);
        (D +=> Q) = (196.8, 199.4);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: dfxtp_1 (positive-edge D flip-flop)
`celldefine
module avens_s12s__dfxtp_1 (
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
        (posedge CLK => (Q +: D)) = (214.8, 306.1);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: tap
`celldefine
module avens_s12s__tap (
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
module avens_s12s__fill_1 (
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
module avens_s12s__fill_2 (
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
module avens_s12s__fill_4 (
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
module avens_s12s__fill_8 (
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
