* cssal_and2_1 balanced, with every name in lower case
.subckt cssal_and2_1 a a_n b b_n y y_n vpc dischg eval cx vss
x0 p dischg vpc vpc sg13_lv_pmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
x1 y y_n p vpc sg13_lv_pmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
x2 y y_n vss vss sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
x3 y_n y p vpc sg13_lv_pmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
x4 y_n y vss vss sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
x5 y dischg y_n vss sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.3u l=0.13u pre_layout=0
x6 y cx ny vss sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
x7 y_n cx ny_n vss sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
x8 ny a n3 vss sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
x9 ny_n a_n n3 vss sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
x10 ny b_n n4 vss sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
x11 ny a_n n1 vss sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
x12 ny_n a n1 vss sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
x13 ny_n vss n3 vss sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
x14 n4 eval x vss sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
x15 n1 b x vss sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.5u l=0.13u pre_layout=0
x16 x eval vss vss sg13_lv_nmos ad=20f pd=0.6u as=20f ps=0.6u w=0.8u l=0.13u pre_layout=0
cw0 y vss 100a
cw1 y_n vss 100a
cw2 y y_n 50a
cw3 y vpc 40a
cw4 y_n vpc 40a
cw5 y eval 30a
cw6 y_n eval 30a
cw7 y cx 20a
cw8 y_n cx 20a
cw9 y dischg 25a
cw10 y_n dischg 25a
cw11 ny vss 60a
cw12 ny_n vss 60a
cw13 x vss 30a
cw14 n1 vss 40a
cw15 n3 vss 40a
cw16 n4 vss 20a
cw17 y a 15.4a
cw18 y a_n 15.4a
cw19 y_n a 15.4a
cw20 y_n a_n 15.4a
cw21 y b 5a
cw22 y b_n 5a
cw23 y_n b 5a
cw24 y_n b_n 5a
.ends cssal_and2_1
