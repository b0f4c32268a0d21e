* cssal_buf_1 schematic with A_N left out of the .subckt line
.subckt cssal_buf_1 A Y Y_N VPC DISCHG EVAL CX VSS
*.PININFO Y:O Y_N:O A:I A_N:I DISCHG:I EVAL:I CX:I VPC:B VSS:B
MMP1 P DISCHG VPC VPC sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMP2 Y Y_N P VPC sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMN1 Y Y_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMP3 Y_N Y P VPC sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
MMN2 Y_N Y VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMN7 Y DISCHG Y_N VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
MMN3 Y CX NY VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMN4 Y_N CX NY_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMN5 NY A_N X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMN6 NY_N A X VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MMN8 X EVAL VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
.ends
