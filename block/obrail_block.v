// Block of every row cell of the obrail library, written by block/generate.py.
module obrail_block (I0, I0_N, I1, I1_N, I2, I2_N, Y, Y_N, DISCHG, EVAL, CX, VPC, VSS);
  input I0, I0_N, I1, I1_N, I2, I2_N;
  output Y, Y_N;
  input DISCHG, EVAL, CX;
  inout VPC, VSS;

  wire n_0_0, n_0_0_n, n_0_1, n_0_1_n, n_0_2, n_0_2_n, n_0_3, n_0_3_n, n_1_0, n_1_0_n, n_1_1, n_1_1_n, n_1_2, n_1_2_n, n_1_3, n_1_3_n, n_2_0, n_2_0_n, n_2_1, n_2_1_n, n_2_2, n_2_2_n, n_2_3, n_2_3_n, n_3_0, n_3_0_n, n_3_1, n_3_1_n, n_3_2, n_3_2_n;

  cssal_buf_1 r0_0_cssal_buf_1 (.A(I0), .A_N(I0_N), .Y(n_0_0), .Y_N(n_0_0_n), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
  cssal_and2_1 r0_1_cssal_and2_1 (.A(n_0_0), .A_N(n_0_0_n), .B(I1), .B_N(I1_N), .Y(n_0_1), .Y_N(n_0_1_n), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
  cssal_xor2_1 r0_2_cssal_xor2_1 (.A(n_0_1), .A_N(n_0_1_n), .B(I1), .B_N(I1_N), .Y(n_0_2), .Y_N(n_0_2_n), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
  cssal_mux2_1 r0_3_cssal_mux2_1 (.A(n_0_2), .A_N(n_0_2_n), .B(I1), .B_N(I1_N), .S(I2), .S_N(I2_N), .Y(n_0_3), .Y_N(n_0_3_n), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
  cssal_and2_1 r1_0_cssal_and2_1 (.A(n_0_3), .A_N(n_0_3_n), .B(I1), .B_N(I1_N), .Y(n_1_0), .Y_N(n_1_0_n), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
  cssal_xor2_1 r1_1_cssal_xor2_1 (.A(n_1_0), .A_N(n_1_0_n), .B(I1), .B_N(I1_N), .Y(n_1_1), .Y_N(n_1_1_n), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
  cssal_mux2_1 r1_2_cssal_mux2_1 (.A(n_1_1), .A_N(n_1_1_n), .B(I1), .B_N(I1_N), .S(I2), .S_N(I2_N), .Y(n_1_2), .Y_N(n_1_2_n), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
  cssal_buf_1 r1_3_cssal_buf_1 (.A(n_1_2), .A_N(n_1_2_n), .Y(n_1_3), .Y_N(n_1_3_n), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
  cssal_xor2_1 r2_0_cssal_xor2_1 (.A(n_1_3), .A_N(n_1_3_n), .B(I1), .B_N(I1_N), .Y(n_2_0), .Y_N(n_2_0_n), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
  cssal_mux2_1 r2_1_cssal_mux2_1 (.A(n_2_0), .A_N(n_2_0_n), .B(I1), .B_N(I1_N), .S(I2), .S_N(I2_N), .Y(n_2_1), .Y_N(n_2_1_n), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
  cssal_buf_1 r2_2_cssal_buf_1 (.A(n_2_1), .A_N(n_2_1_n), .Y(n_2_2), .Y_N(n_2_2_n), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
  cssal_and2_1 r2_3_cssal_and2_1 (.A(n_2_2), .A_N(n_2_2_n), .B(I1), .B_N(I1_N), .Y(n_2_3), .Y_N(n_2_3_n), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
  cssal_mux2_1 r3_0_cssal_mux2_1 (.A(n_2_3), .A_N(n_2_3_n), .B(I1), .B_N(I1_N), .S(I2), .S_N(I2_N), .Y(n_3_0), .Y_N(n_3_0_n), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
  cssal_buf_1 r3_1_cssal_buf_1 (.A(n_3_0), .A_N(n_3_0_n), .Y(n_3_1), .Y_N(n_3_1_n), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
  cssal_and2_1 r3_2_cssal_and2_1 (.A(n_3_1), .A_N(n_3_1_n), .B(I1), .B_N(I1_N), .Y(n_3_2), .Y_N(n_3_2_n), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
  cssal_xor2_1 r3_3_cssal_xor2_1 (.A(n_3_2), .A_N(n_3_2_n), .B(I1), .B_N(I1_N), .Y(Y), .Y_N(Y_N), .DISCHG(DISCHG), .EVAL(EVAL), .CX(CX));
endmodule
