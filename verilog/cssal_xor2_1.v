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
    (A => Y) = (0.6079, 0.1465);
    (B => Y) = (0.6788, 0.1762);
    (A_N => Y_N) = (0.6090, 0.1465);
    (B_N => Y_N) = (0.6789, 0.1764);
  endspecify
endmodule
