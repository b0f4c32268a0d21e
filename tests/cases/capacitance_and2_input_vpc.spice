* cssal_and2_1 with every twin node equal, but A couples 40 aF to VPC and A_N none
.subckt cssal_and2_1 A A_N B B_N Y Y_N VPC DISCHG EVAL CX VSS
X0 P DISCHG VPC VPC sg13_lv_pmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
X1 Y Y_N P VPC sg13_lv_pmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
X2 Y Y_N VSS VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
X3 Y_N Y P VPC sg13_lv_pmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
X4 Y_N Y VSS VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
X5 Y DISCHG Y_N VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
X6 Y CX ny VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
X7 Y_N CX ny_n VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
X8 ny A n3 VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
X9 ny_n A_N n3 VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
X10 ny B_N n4 VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
X11 ny A_N n1 VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
X12 ny_n A n1 VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
X13 ny_n VSS n3 VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
X14 n4 EVAL x VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
X15 n1 B x VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
X16 x EVAL VSS VSS sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.8u l=0.13u pre_layout=0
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
Cw14 n1 VSS 40a
Cw15 n3 VSS 40a
Cw16 n4 VSS 20a
Cw17 Y A 15.4a
Cw18 Y A_N 15.4a
Cw19 Y_N A 15.4a
Cw20 Y_N A_N 15.4a
Cw21 Y B 5a
Cw22 Y B_N 5a
Cw23 Y_N B 5a
Cw24 Y_N B_N 5a
Cw25 A VPC 40a
.ends cssal_and2_1
