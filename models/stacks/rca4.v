// Avens behavioural model: 4-bit ripple-carry stack (rca4_<adder>), bit 0 the least significant
`timescale 1ns/1ps
module rca4 (A0, A1, A2, A3, B0, B1, B2, B3, CIN0, SUM0, SUM1, SUM2, SUM3, COUT3);
    input  A0, A1, A2, A3, B0, B1, B2, B3, CIN0;
    output SUM0, SUM1, SUM2, SUM3, COUT3;
    assign {COUT3, SUM3, SUM2, SUM1, SUM0} = {A3, A2, A1, A0} + {B3, B2, B1, B0} + CIN0;
endmodule
