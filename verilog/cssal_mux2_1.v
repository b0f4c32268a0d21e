// cssal_mux2_1: dual-rail multiplexer, Y = S ? B : A and Y_N = S ? B_N : A_N
`timescale 1ns / 1ps
module cssal_mux2_1 (A, A_N, B, B_N, S, S_N, Y, Y_N, DISCHG, EVAL, CX);
  input A, A_N, B, B_N, S, S_N;
  output Y, Y_N;
  input DISCHG, EVAL, CX;

  // the network pulls down NY_N through S and B or S_N and A, NY through the complements
  assign Y = (S & B) | (S_N & A);
  assign Y_N = (S & B_N) | (S_N & A_N);
endmodule
