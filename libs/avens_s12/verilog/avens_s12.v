// Avens avens_s12: every cell of the library, behaviour from models/, specify delays (ns) from the
// tt 0.5 V Liberty at its middle table point.  Power pins under USE_POWER_PINS.
`timescale 1ns/1ps

// Avens behavioural model: inv_1
`celldefine
module avens_s12__inv_1 (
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
        (A -=> Y) = (95.86, 98.6);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: inv_2
`celldefine
module avens_s12__inv_2 (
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
        (A -=> Y) = (75.26, 79.75);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: inv_4
`celldefine
module avens_s12__inv_4 (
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
        (A -=> Y) = (67.09, 72.23);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: buf_1
`celldefine
module avens_s12__buf_1 (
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
        (A +=> X) = (140.5, 140);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: tieh
`celldefine
module avens_s12__tieh (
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
module avens_s12__tiel (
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
module avens_s12__xor2 (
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
        (A -=> X) = (193.5, 180.3);
        (A +=> X) = (213.9, 209.5);
        (B -=> X) = (205.4, 195.4);
        (B +=> X) = (209.1, 190);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: xnor2
`celldefine
module avens_s12__xnor2 (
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
        (A -=> Y) = (182.7, 189.5);
        (A +=> Y) = (206.2, 221.2);
        (B -=> Y) = (199.9, 197.4);
        (B +=> Y) = (195.2, 211.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: ha
`celldefine
module avens_s12__ha (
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
        (A -=> SUM) = (198.8, 184.7);
        (A +=> SUM) = (217.9, 211.5);
        (B -=> SUM) = (214.1, 202.7);
        (B +=> SUM) = (212.5, 191.7);
        (A +=> COUT) = (198.7, 151.3);
        (B +=> COUT) = (210.1, 155.3);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: maj3
`celldefine
module avens_s12__maj3 (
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
        (A +=> X) = (234.4, 244.1);
        (B +=> X) = (226.5, 245.3);
        (C +=> X) = (214.7, 226.1);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: tinv
`celldefine
module avens_s12__tinv (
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
        (A -=> Z) = (156, 160.7);
        (EN -=> Z) = (17.8, 91.72);
        (EN +=> Z) = (201.9, 172.8);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: fa_mirror28
`celldefine
module avens_s12__fa_mirror28 (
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
        (A -=> SUM) = (432, 422.5);
        (A +=> SUM) = (333.6, 332.5);
        (B -=> SUM) = (439.9, 413.2);
        (B +=> SUM) = (325.6, 316.8);
        (CIN -=> SUM) = (408.7, 383.9);
        (CIN +=> SUM) = (313.8, 296.2);
        (A +=> COUT) = (297.4, 318.3);
        (B +=> COUT) = (289.9, 318.5);
        (CIN +=> COUT) = (274.2, 295.8);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_inv
`celldefine
module avens_s12__schmitt_inv (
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
        (A -=> Y) = (260.7, 229.4);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_buf
`celldefine
module avens_s12__schmitt_buf (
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
        (A +=> X) = (256.4, 289.1);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_buf_lh
`celldefine
module avens_s12__schmitt_buf_lh (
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
        (A +=> X) = (186.4, 421.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: schmitt_buf_hl
`celldefine
module avens_s12__schmitt_buf_hl (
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
        (A +=> X) = (290.9, 334.7);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: xor_3t
`celldefine
module avens_s12__xor_3t (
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
module avens_s12__gdi_f1 (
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
module avens_s12__gdi_f2 (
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
module avens_s12__fa_ptl8 (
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
module avens_s12__fa_ptl8r (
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
module avens_s12__fa_ptl6 (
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
module avens_s12__fa_ptl10 (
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
module avens_s12__fa_gdi12 (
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
module avens_s12__fa_serf (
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
module avens_s12__fa_tgh21 (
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
        (A -=> SUM) = (668.2, 581.8);
        (A +=> SUM) = (706.4, 541.1);
        (B -=> SUM) = (684.5, 573.9);
        (B +=> SUM) = (697.6, 556.6);
        (CIN -=> SUM) = (323.6, 162.6);
        (CIN +=> SUM) = (109.2, 82.99);
        (A +=> COUT) = (563.8, 550.3);
        (B +=> COUT) = (553.7, 566.2);
        (CIN +=> COUT) = (144.4, 141.2);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: fa_tgh25
`celldefine
module avens_s12__fa_tgh25 (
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
        (A -=> SUM) = (711.6, 639.3);
        (A +=> SUM) = (758.4, 592.1);
        (B -=> SUM) = (727.9, 630.9);
        (B +=> SUM) = (749, 606.9);
        (CIN -=> SUM) = (312.6, 158.6);
        (CIN +=> SUM) = (109.1, 82.92);
        (A +=> COUT) = (810.7, 742.1);
        (B +=> COUT) = (800.2, 758.1);
        (CIN +=> COUT) = (357.3, 304.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: fa_tg20
`celldefine
module avens_s12__fa_tg20 (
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
        (A -=> SUM) = (456.4, 503.5);
        (A +=> SUM) = (617.7, 420.3);
        (B -=> SUM) = (650, 455.5);
        (B +=> SUM) = (421, 536.7);
        (CIN -=> SUM) = (280.2, 184.2);
        (CIN +=> SUM) = (115.2, 86.42);
        (A +=> COUT) = (508, 419.5);
        (B +=> COUT) = (379.7, 499.3);
        (CIN +=> COUT) = (122.6, 90.42);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: nand2_1
`celldefine
module avens_s12__nand2_1 (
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
        (A -=> Y) = (104.8, 169.7);
        (B -=> Y) = (102.7, 160.1);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: nand2_2
`celldefine
module avens_s12__nand2_2 (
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
        (A -=> Y) = (87.48, 134);
        (B -=> Y) = (85.32, 124.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: nor2_1
`celldefine
module avens_s12__nor2_1 (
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
        (A -=> Y) = (175.5, 103.6);
        (B -=> Y) = (158.1, 100.8);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: aoi21_1
`celldefine
module avens_s12__aoi21_1 (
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
        (A1 -=> Y) = (191.3, 178.8);
        (A2 -=> Y) = (197.8, 189.2);
        (B1 -=> Y) = (168.8, 102.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: oai21_1
`celldefine
module avens_s12__oai21_1 (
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
        (A1 -=> Y) = (170.4, 177.6);
        (A2 -=> Y) = (188.6, 186.3);
        (B1 -=> Y) = (103.1, 170.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: mux2_1
`celldefine
module avens_s12__mux2_1 (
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
        (A0 +=> X) = (263.1, 280.6);
        (A1 +=> X) = (232.7, 237.5);
        (S -=> X) = (315.8, 328.7);
        (S +=> X) = (233.1, 232.9);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: inv_8
`celldefine
module avens_s12__inv_8 (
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
        (A -=> Y) = (62.32, 68.43);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: clkbuf_1
`celldefine
module avens_s12__clkbuf_1 (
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
        (A +=> X) = (140.5, 140);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: dlxtp_1 (positive transparent latch)
`celldefine
module avens_s12__dlxtp_1 (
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
        (posedge GATE => (Q +: D)) = (255.1, 291.1);
        (D +=> Q) = (253.3, 250.5);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: dfxtp_1 (positive-edge D flip-flop)
`celldefine
module avens_s12__dfxtp_1 (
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
        (posedge CLK => (Q +: D)) = (250.3, 325.9);
    endspecify
endmodule
`endcelldefine

// Avens behavioural model: tap
`celldefine
module avens_s12__tap (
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
module avens_s12__fill_1 (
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
module avens_s12__fill_2 (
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
module avens_s12__fill_4 (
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
module avens_s12__fill_8 (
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
