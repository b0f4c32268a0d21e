// cssal_and2_1: dual-rail AND, Y = A & B and Y_N = !(A & B)
`timescale 1ns / 1ps
module cssal_and2_1 (A, A_N, B, B_N, Y, Y_N, DISCHG, EVAL, CX);
  input A, A_N, B, B_N;
  output Y, Y_N;
  input DISCHG, EVAL, CX;

  // one branch of the network conducts for each legal input pair
  assign Y = A & B;
  assign Y_N = (A_N & B) | B_N;
endmodule
