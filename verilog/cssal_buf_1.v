// cssal_buf_1: dual-rail buffer, Y = A and Y_N = A_N
`timescale 1ns / 1ps
module cssal_buf_1 (A, A_N, Y, Y_N, DISCHG, EVAL, CX);
  input A, A_N;
  output Y, Y_N;
  input DISCHG, EVAL, CX;

  // the network pulls down NY_N through A and NY through A_N
  assign Y = A;
  assign Y_N = A_N;
endmodule
