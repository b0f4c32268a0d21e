// cssal_buf_1: dual-rail buffer, Y = A and Y_N = A_N
// Written by python3 -m obrail.verilog from obrail_tt.lib; delays at 0.08 ns input slew and 2 fF on each output.
`timescale 1ns / 1ps
module cssal_buf_1 (A, A_N, Y, Y_N, DISCHG, EVAL, CX);
  input A, A_N;
  output Y, Y_N;
  input DISCHG, EVAL, CX;

  assign Y = A;
  assign Y_N = A_N;

  specify
    (A => Y) = (0.4333, 0.1070);
    (A_N => Y_N) = (0.4334, 0.1070);
  endspecify
endmodule
