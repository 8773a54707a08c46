// A 4-bit registered accumulator (tests/test_views.py): ld loads d, else acc <= acc + d; the
// registers are mapped by Yosys dfflibmap onto the slice's dfxtp_1, the adder by abc.
module acc4 (input clk, input ld, input [3:0] d, output reg [3:0] acc);
    always @(posedge clk)
        if (ld) acc <= d;
        else acc <= acc + d;
endmodule
