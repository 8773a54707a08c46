// A small combinational datapath for mapping tests: a 4-bit adder with carry in, the bitwise XOR of
// its operands, a 2:1 select of the two and an any-one flag.
module add4x (input [3:0] a, input [3:0] b, input cin, input sel, output [3:0] y, output cout, output any);
    wire [4:0] s = a + b + cin;
    assign y = sel ? s[3:0] : (a ^ b);
    assign cout = s[4];
    assign any = |(a & ~b);
endmodule
