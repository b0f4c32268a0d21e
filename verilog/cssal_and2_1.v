// cssal_and2_1: dual-rail AND, Y = A & B and Y_N = !(A & B)
// Written by python3 -m obrail.verilog from obrail_tt.lib; delays at 0.08 ns input slew and 2 fF on each output.
`timescale 1ns / 1ps
module cssal_and2_1 (A, A_N, B, B_N, Y, Y_N, DISCHG, EVAL, CX);
  input A, A_N, B, B_N;
  output Y, Y_N;
  input DISCHG, EVAL, CX;

  assign Y = A & B;
  assign Y_N = A_N | B_N;

  specify
    (A => Y) = (0.6245, 0.1507);
    (B => Y) = (0.6747, 0.1849);
    (A_N => Y_N) = (0.6210, 0.1511);
    (B_N => Y_N) = (0.6961, 0.1750);
  endspecify
endmodule
