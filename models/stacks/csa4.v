// Avens behavioural model: 4-bit carry-save stack (csa4_<adder>): four independent full adders, each
// carry out leaving the stack
`timescale 1ns/1ps
module csa4 (A0, A1, A2, A3, B0, B1, B2, B3, CIN0, CIN1, CIN2, CIN3,
             SUM0, SUM1, SUM2, SUM3, COUT0, COUT1, COUT2, COUT3);
    input  A0, A1, A2, A3, B0, B1, B2, B3, CIN0, CIN1, CIN2, CIN3;
    output SUM0, SUM1, SUM2, SUM3, COUT0, COUT1, COUT2, COUT3;
    assign {COUT0, SUM0} = A0 + B0 + CIN0;
    assign {COUT1, SUM1} = A1 + B1 + CIN1;
    assign {COUT2, SUM2} = A2 + B2 + CIN2;
    assign {COUT3, SUM3} = A3 + B3 + CIN3;
endmodule
