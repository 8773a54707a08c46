// Two slice flip-flops with an inverter between (LIB__ is replaced by the slice name): OpenSTA times
// the register-to-register path with the Liberty's clock-to-Q, setup and hold arcs.
module regchain (clk, d, q);
    input clk, d;
    output q;
    wire q1, n1;
    LIB__dfxtp_1 r1 (.CLK(clk), .D(d), .Q(q1));
    LIB__inv_1 u1 (.A(q1), .Y(n1));
    LIB__dfxtp_1 r2 (.CLK(clk), .D(n1), .Q(q));
endmodule
