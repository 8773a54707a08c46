// Damaged copy for tests: inv_1 model with its output not inverted (must be caught by the vector check).
`timescale 1ns/1ps
module inv_1 (A, Y);
  input A;
  output Y;
  assign Y = A;
endmodule
