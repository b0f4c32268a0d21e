// cssal_xor2_1: dual-rail XOR, Y = A ^ B and Y_N = !(A ^ B)
`timescale 1ns / 1ps
module cssal_xor2_1 (A, A_N, B, B_N, Y, Y_N, DISCHG, EVAL, CX);
  input A, A_N, B, B_N;
  output Y, Y_N;
  input DISCHG, EVAL, CX;

  // the B branch pulls NY_N through A_N and NY through A, the B_N branch the other way
  assign Y = (A_N & B) | (A & B_N);
  assign Y_N = (A & B) | (A_N & B_N);
endmodule
