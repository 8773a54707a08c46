// A chain of library cells for OpenSTA: inverter, xor, full adder, majority, buffer. Cell names carry
// the slice library's prefix LIB__, replaced by the test.
module chain (input a, input b, input c, output y);
    wire n1, n2, s, co, m;
    LIB__inv_1 u1 (.A(a), .Y(n1));
    LIB__xor2 u2 (.A(n1), .B(b), .X(n2));
    LIB__fa_mirror28 u3 (.A(n2), .B(b), .CIN(c), .SUM(s), .COUT(co));
    LIB__maj3 u4 (.A(s), .B(co), .C(a), .X(m));
    LIB__buf_1 u5 (.A(m), .X(y));
endmodule
