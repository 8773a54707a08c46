// The routed block of `make blocks` (issue 13): a synthesised datapath beside a hand-instantiated part
// that uses every logic cell of the slice library once or more.  Cell names in blk_cells carry the
// prefix LIB__, replaced by the flow with the slice library's name.  Taps, end caps and fills come from
// the placer (tapcell, filler_placement).
//
// The block is registered: blk_dp's outputs are a 6-bit register that Yosys maps with dfflibmap onto
// dfxtp_1; blk_cells holds one more dfxtp_1 and a dlxtp_1 (transparent while clk is high), all on the one
// clock port clk (CTS, STA setup and hold at the clock period).  The flow changes the inputs at the
// falling edge of clk and reads the outputs just before the next falling edge.

// 4-bit add / xor select: y = sel ? a + b + cin : a ^ b, the carry out, and an any-a-and-not-b flag
module blk_dp (input clk, input [3:0] a, input [3:0] b, input cin, input sel, output [3:0] y, output cout,
              output any);
    wire [4:0] s = a + b + cin;
    wire [5:0] d = {s[4], sel ? s[3:0] : (a ^ b), |(a & ~b)};
    reg [5:0] q;
    always @(posedge clk) q <= d;         // the register (dfxtp_1 through dfflibmap)
    assign {cout, y, any} = q;
endmodule

// Every logic cell of the library.  Reduced-swing outputs (xor_3t, the GDI and pass-transistor adders,
// fa_serf) are restored by a Schmitt buffer (or the Schmitt inverter) before they leave the block.
module blk_cells (input clk, input [3:0] a, input [3:0] b, input cin, input sel, output [15:0] r,
                  output [15:0] f);
    wire hi, lo;
    LIB__tieh u_hi (.HI(hi));
    LIB__tiel u_lo (.LO(lo));
    // reduced swing, each output through schmitt_buf, fa_ptl8's through schmitt_buf_hl / _lh (matched to
    // its weak levels), one through schmitt_inv
    wire [10:0] w;
    LIB__fa_serf   u_serf  (.A(a[1]), .B(b[1]), .CIN(cin),  .SUM(w[0]),  .COUT(w[1]));
    LIB__fa_ptl8   u_ptl8  (.A(a[2]), .B(b[2]), .CIN(cin),  .SUM(w[2]),  .COUT(w[3]));
    LIB__fa_ptl10  u_ptl10 (.A(a[3]), .B(b[3]), .CIN(sel),  .SUM(w[4]),  .COUT(w[5]));
    LIB__fa_gdi12  u_gdi12 (.A(a[0]), .B(b[1]), .CIN(sel),  .SUM(w[6]),  .COUT(w[7]));
    LIB__xor_3t    u_x3t   (.A(a[1]), .B(b[2]), .X(w[8]));
    LIB__gdi_f1    u_f1    (.G(a[2]), .P(b[3]), .Y(w[9]));
    LIB__gdi_f2    u_f2    (.G(a[3]), .N(b[0]), .Y(w[10]));
    LIB__schmitt_buf r0 (.A(w[0]), .X(r[0]));
    LIB__schmitt_buf r1 (.A(w[1]), .X(r[1]));
    LIB__schmitt_buf_hl r2 (.A(w[2]), .X(r[2]));      // fa_ptl8's SUM: a weak low
    LIB__schmitt_buf_lh r3 (.A(w[3]), .X(r[3]));      // fa_ptl8's COUT: a weak high
    LIB__schmitt_buf r4 (.A(w[4]), .X(r[4]));
    LIB__schmitt_buf r5 (.A(w[5]), .X(r[5]));
    LIB__schmitt_buf r6 (.A(w[6]), .X(r[6]));
    LIB__schmitt_buf r7 (.A(w[7]), .X(r[7]));
    LIB__schmitt_buf r8 (.A(w[8]), .X(r[8]));
    LIB__schmitt_buf r9 (.A(w[9]), .X(r[9]));
    LIB__schmitt_inv r10 (.A(w[10]), .Y(r[10]));
    // full swing
    wire ms, mc, hs, hc, x1, x2, m1, n1, n2, o1, o2, i1, i2, i4, i8, bf, cb, mx, t1;
    LIB__fa_mirror28 u_fa (.A(a[0]), .B(b[0]), .CIN(cin), .SUM(ms), .COUT(mc));
    LIB__ha      u_ha   (.A(a[0]), .B(b[3]), .SUM(hs), .COUT(hc));
    LIB__xor2    u_xor  (.A(hs), .B(mc), .X(x1));
    LIB__xnor2   u_xnor (.A(hc), .B(a[2]), .Y(x2));
    LIB__maj3    u_maj  (.A(x1), .B(x2), .C(b[2]), .X(m1));
    LIB__nand2_1 u_nd1  (.A(m1), .B(a[3]), .Y(n1));
    LIB__nor2_1  u_nr1  (.A(n1), .B(lo), .Y(n2));
    LIB__aoi21_1 u_aoi  (.A1(n2), .A2(b[1]), .B1(sel), .Y(o1));
    LIB__oai21_1 u_oai  (.A1(o1), .A2(a[1]), .B1(b[0]), .Y(o2));
    LIB__nand2_2 u_nd2  (.A(o2), .B(hi), .Y(i1));
    LIB__inv_1   u_i1   (.A(i1), .Y(i2));
    LIB__inv_2   u_i2   (.A(i2), .Y(i4));
    LIB__inv_4   u_i4   (.A(i4), .Y(i8));
    LIB__inv_8   u_i8   (.A(i8), .Y(bf));
    LIB__buf_1   u_bf   (.A(bf), .X(cb));
    LIB__clkbuf_1 u_cb  (.A(cb), .X(mx));
    LIB__mux2_1  u_mux  (.A0(mx), .A1(ms), .S(sel), .X(t1));
    LIB__tinv    u_tinv (.A(t1), .EN(hi), .Z(f[0]));
    LIB__schmitt_inv r11 (.A(ms), .Y(r[11]));
    assign r[12] = x1;
    assign r[13] = x2;
    assign f[1] = m1;
    assign f[2] = o1;
    assign f[3] = i4;
    assign f[4] = mx;
    assign f[5] = mc;
    // the transmission-gate adders, the flip-flop on the chain's end, and the latch behind the flip-flop:
    // its D changes only at rising edges, so it holds past the falling edge that closes the latch
    LIB__fa_tg20  u_tg20  (.A(a[1]), .B(b[0]), .CIN(cin), .SUM(f[11]), .COUT(f[6]));
    LIB__fa_tgh21 u_tgh21 (.A(a[3]), .B(b[2]), .CIN(sel), .SUM(f[7]), .COUT(f[8]));
    // fa_tgh21 with its carry restored, its CIN on fa_tgh21's COUT (a 2-bit ripple)
    LIB__fa_tgh25 u_tgh25 (.A(a[2]), .B(b[3]), .CIN(f[8]), .SUM(f[14]), .COUT(f[15]));
    LIB__dfxtp_1  u_ff    (.CLK(clk), .D(t1), .Q(f[9]));
    LIB__dlxtp_1  u_lat   (.GATE(clk), .D(f[9]), .Q(f[10]));
    // fa_ptl8 with its buffers inside (full swing), and fa_ptl6 with the complements it takes as pins,
    // its outputs through the buffers matched to their weak levels
    LIB__fa_ptl8r u_ptl8r (.A(a[3]), .B(b[1]), .CIN(cin), .SUM(f[12]), .COUT(f[13]));
    wire bn, cn, s6, c6;
    LIB__inv_1    u_bn    (.A(b[2]), .Y(bn));
    LIB__inv_1    u_cn    (.A(cin), .Y(cn));
    LIB__fa_ptl6  u_ptl6  (.A(a[0]), .B(b[2]), .B_N(bn), .CIN(cin), .CIN_N(cn), .SUM(s6), .COUT(c6));
    LIB__schmitt_buf_hl r14 (.A(s6), .X(r[14]));
    LIB__schmitt_buf_lh r15 (.A(c6), .X(r[15]));
endmodule

module blk (input clk, input [3:0] a, input [3:0] b, input cin, input sel, output [3:0] y, output cout,
            output any, output [15:0] r, output [15:0] f);
    blk_dp    dp    (.clk(clk), .a(a), .b(b), .cin(cin), .sel(sel), .y(y), .cout(cout), .any(any));
    blk_cells cells (.clk(clk), .a(a), .b(b), .cin(cin), .sel(sel), .r(r), .f(f));
endmodule
