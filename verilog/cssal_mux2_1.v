// cssal_mux2_1: dual-rail multiplexer, Y = S ? B : A and Y_N = !Y
// Written by python3 -m obrail.verilog from obrail_tt.lib; delays at 0.08 ns input slew and 2 fF on each output.
`timescale 1ns / 1ps
module cssal_mux2_1 (A, A_N, B, B_N, S, S_N, Y, Y_N, DISCHG, EVAL, CX);
  input A, A_N, B, B_N, S, S_N;
  output Y, Y_N;
  input DISCHG, EVAL, CX;

  assign Y = (S & B) | (~S & A);
  assign Y_N = (S_N & A_N) | (~S_N & B_N);

  specify
    (A => Y) = (0.6095, 0.1625);
    (B => Y) = (0.6091, 0.1628);
    (S => Y) = (0.5979, 0.1536);
    (A_N => Y_N) = (0.6091, 0.1629);
    (B_N => Y_N) = (0.6096, 0.1625);
    (S_N => Y_N) = (0.5978, 0.1538);
  endspecify
endmodule
