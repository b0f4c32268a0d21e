* cssal_buf_1 in the form Magic extracts, every twin node equal
.subckt cssal_buf_1 A A_N Y Y_N VPC DISCHG EVAL CX VSS
X0 P DISCHG VPC VPC sg13_lv_pmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
X1 Y Y_N P VPC sg13_lv_pmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
X2 Y Y_N VSS VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
X3 Y_N Y P VPC sg13_lv_pmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
X4 Y_N Y VSS VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
X5 Y DISCHG Y_N VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
X6 Y CX ny VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
X7 Y_N CX ny_n VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
X8 ny A_N x VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
X9 ny_n A x VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
X10 x EVAL VSS VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.8u l=0.13u pre_layout=0
Cw0 Y VSS 100a
Cw1 Y_N VSS 100a
Cw2 Y Y_N 50a
Cw3 Y VPC 40a
Cw4 Y_N VPC 40a
Cw5 Y EVAL 30a
Cw6 Y_N EVAL 30a
Cw7 Y CX 20a
Cw8 Y_N CX 20a
Cw9 Y DISCHG 25a
Cw10 Y_N DISCHG 25a
Cw11 ny VSS 60a
Cw12 ny_n VSS 60a
Cw13 x VSS 30a
Cw14 Y A 15.4a
Cw15 Y A_N 15.4a
Cw16 Y_N A 15.4a
Cw17 Y_N A_N 15.4a
.ends cssal_buf_1
