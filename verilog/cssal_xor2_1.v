// cssal_xor2_1: dual-rail XOR, Y = A ^ B and Y_N = !(A ^ B)
// Written by python3 -m obrail.verilog from obrail_tt.lib; delays at 0.08 ns input slew and 2 fF on each output.
`timescale 1ns / 1ps
module cssal_xor2_1 (A, A_N, B, B_N, Y, Y_N, DISCHG, EVAL, CX);
  input A, A_N, B, B_N;
  output Y, Y_N;
  input DISCHG, EVAL, CX;

  assign Y = A ^ B;
  assign Y_N = ~(A_N ^ B_N);

  specify
    (A => Y) = (0.6057, 0.1467);
    (B => Y) = (0.6762, 0.1764);
    (A_N => Y_N) = (0.6067, 0.1467);
    (B_N => Y_N) = (0.6765, 0.1766);
  endspecify
endmodule
