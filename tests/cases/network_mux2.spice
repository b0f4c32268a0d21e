* cssal_mux2_1 output stage with the network of python3 -m obrail.search cssal_mux2_1
.subckt cssal_mux2_1 A A_N B B_N S S_N Y Y_N VPC DISCHG EVAL CX VSS
MMP1 P DISCHG VPC VPC sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMP2 Y Y_N P VPC sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMN1 Y Y_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMP3 Y_N Y P VPC sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMN2 Y_N Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMN7 Y DISCHG Y_N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMN3 Y CX NY VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMN4 Y_N CX NY_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMN5 NY S N1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMN6 N1 B_N X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMN9 NY_N S N1_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMN10 N1_N B X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMN11 NY S_N N2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMN12 N2 A_N X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMN13 NY_N S_N N2_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMN14 N2_N A X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMN8 X EVAL VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends
