// 4-bit ripple of one full adder cell with every bit's A tied to A and B to B (issue 17 bench):
// {S3..S0} and COUT are {A,A,A,A} + {B,B,B,B} + CIN.
`timescale 1ns/1ps
module ripple4 (A, B, CIN, S0, S1, S2, S3, COUT);
    input A, B, CIN;
    output S0, S1, S2, S3, COUT;
    assign {COUT, S3, S2, S1, S0} = {4{A}} + {4{B}} + CIN;
endmodule
