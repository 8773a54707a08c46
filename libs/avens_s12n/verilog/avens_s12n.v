// Avens avens_s12n: every cell of the library, behaviour from models/, specify delays (ns) from the
// tt 0.5 V Liberty at its middle table point.  Power pins under USE_POWER_PINS.
`timescale 1ns/1ps

// Avens behavioural model: inv_1
`celldefine
module avens_s12n__inv_1 (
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
        (A -=> Y) = (95.88, 98.71);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: inv_2
`celldefine
module avens_s12n__inv_2 (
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
        (A -=> Y) = (88.65, 77.05);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: inv_4
`celldefine
module avens_s12n__inv_4 (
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
        (A -=> Y) = (72.34, 68.31);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: buf_1
`celldefine
module avens_s12n__buf_1 (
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
        (A +=> X) = (141.6, 141.3);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: tieh
`celldefine
module avens_s12n__tieh (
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
module avens_s12n__tiel (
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
module avens_s12n__xor2 (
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
        (A => X) = (216.9, 214.9);
        (B => X) = (207.6, 197);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: xnor2
`celldefine
module avens_s12n__xnor2 (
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
        (A => Y) = (209.9, 220.4);
        (B => Y) = (199.5, 214.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: ha
`celldefine
module avens_s12n__ha (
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
        (A => SUM) = (221.2, 216.8);
        (B => SUM) = (217.2, 205.1);
        (A +=> COUT) = (203.5, 154.5);
        (B +=> COUT) = (214.3, 158.6);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: maj3
`celldefine
module avens_s12n__maj3 (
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
        (A +=> X) = (237.8, 248.4);
        (B +=> X) = (230.4, 248.6);
        (C +=> X) = (218.5, 230.4);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: tinv
`celldefine
module avens_s12n__tinv (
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
        (A -=> Z) = (158, 159.1);
        (EN => Z) = (204.2, 169.9);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: fa_mirror28
`celldefine
module avens_s12n__fa_mirror28 (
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
        (A => SUM) = (444.7, 433.5);
        (B => SUM) = (451.1, 424.6);
        (CIN => SUM) = (417.5, 396.6);
        (A +=> COUT) = (304.7, 327.3);
        (B +=> COUT) = (297.9, 326.6);
        (CIN +=> COUT) = (282.1, 305);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_inv
`celldefine
module avens_s12n__schmitt_inv (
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
        (A -=> Y) = (263.2, 230.6);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_buf
`celldefine
module avens_s12n__schmitt_buf (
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
        (A +=> X) = (264, 298.4);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_buf_lh
`celldefine
module avens_s12n__schmitt_buf_lh (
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
        (A +=> X) = (190.1, 445.1);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_buf_hl
`celldefine
module avens_s12n__schmitt_buf_hl (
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
        (A +=> X) = (301.5, 351.6);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: xor_3t
`celldefine
module avens_s12n__xor_3t (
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
        (A => X) = (137.4, 98.33);
        (B => X) = (182, 214.8);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: gdi_f1
`celldefine
module avens_s12n__gdi_f1 (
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
module avens_s12n__gdi_f2 (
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
module avens_s12n__fa_ptl8 (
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
module avens_s12n__fa_ptl8r (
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
module avens_s12n__fa_ptl6 (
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
module avens_s12n__fa_ptl10 (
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
module avens_s12n__fa_gdi12 (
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
module avens_s12n__fa_serf (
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
module avens_s12n__fa_tgh21 (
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
        (A => SUM) = (732.3, 531.4);
        (B => SUM) = (722.4, 515);
        (CIN => SUM) = (316, 184.1);
        (A +=> COUT) = (588.4, 380.1);
        (B +=> COUT) = (511.5, 587);
        (CIN +=> COUT) = (165.5, 146.8);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: fa_tgh25
`celldefine
module avens_s12n__fa_tgh25 (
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
        (A => SUM) = (790, 607.5);
        (B => SUM) = (779.6, 591.8);
        (CIN => SUM) = (303.6, 176.7);
        (A +=> COUT) = (850.1, 594.3);
        (B +=> COUT) = (836.8, 578.6);
        (CIN +=> COUT) = (393.4, 319.6);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: fa_tg20
`celldefine
module avens_s12n__fa_tg20 (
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
        (A => SUM) = (693, 425);
        (B => SUM) = (653.2, 470);
        (CIN => SUM) = (288.1, 232.5);
        (A +=> COUT) = (574.6, 436);
        (B +=> COUT) = (387.3, 497.7);
        (CIN +=> COUT) = (155.7, 90.77);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: nand2_1
`celldefine
module avens_s12n__nand2_1 (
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
        (A -=> Y) = (105.2, 169.6);
        (B -=> Y) = (103, 160.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: nand2_2
`celldefine
module avens_s12n__nand2_2 (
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
        (A -=> Y) = (100.3, 116.5);
        (B -=> Y) = (96.57, 107.4);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: nor2_1
`celldefine
module avens_s12n__nor2_1 (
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
        (A -=> Y) = (175.6, 103.4);
        (B -=> Y) = (158.3, 100.7);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: aoi21_1
`celldefine
module avens_s12n__aoi21_1 (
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
        (A1 -=> Y) = (192.4, 179.8);
        (A2 -=> Y) = (198.9, 189.6);
        (B1 -=> Y) = (169.6, 102.7);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: oai21_1
`celldefine
module avens_s12n__oai21_1 (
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
        (A1 -=> Y) = (170.7, 176.6);
        (A2 -=> Y) = (188.9, 185.3);
        (B1 -=> Y) = (103.4, 170.9);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: mux2_1
`celldefine
module avens_s12n__mux2_1 (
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
        (A0 +=> X) = (266.3, 284.5);
        (A1 +=> X) = (235.9, 242.6);
        (S => X) = (322.1, 334.3);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: inv_8
`celldefine
module avens_s12n__inv_8 (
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
        (A -=> Y) = (66.29, 64.91);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: clkbuf_1
`celldefine
module avens_s12n__clkbuf_1 (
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
        (A +=> X) = (141.6, 141.3);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: dlxtp_1 (positive transparent latch)
`celldefine
module avens_s12n__dlxtp_1 (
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
        (posedge GATE => (Q +: D)) = (261.9, 300);
        (D +=> Q) = (259.9, 258.2);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: dfxtp_1 (positive-edge D flip-flop)
`celldefine
module avens_s12n__dfxtp_1 (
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
        (posedge CLK => (Q +: D)) = (256.7, 338.2);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: tap
`celldefine
module avens_s12n__tap (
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
module avens_s12n__fill_1 (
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
module avens_s12n__fill_2 (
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
module avens_s12n__fill_4 (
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
module avens_s12n__fill_8 (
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
