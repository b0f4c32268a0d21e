v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CSSAL buffer, Y = A} -580 -610 0 0 0.5 0.5 {}
N -60 -540 -40 -540 {lab=DISCHG}
N 0 -540 60 -540 {lab=VPC}
N 0 -590 0 -570 {lab=VPC}
N 0 -510 0 -480 {lab=P}
N -160 -480 0 -480 {lab=P}
N 0 -480 160 -480 {lab=P}
N -220 -420 -160 -420 {lab=VPC}
N -220 -260 -160 -260 {lab=VSS}
N -160 -480 -160 -450 {lab=P}
N -160 -390 -160 -370 {lab=Y}
N -160 -370 -160 -320 {lab=Y}
N -160 -320 -160 -290 {lab=Y}
N -160 -230 -160 -210 {lab=VSS}
N -120 -420 -120 -310 {lab=Y_N}
N -120 -310 -120 -260 {lab=Y_N}
N 160 -420 220 -420 {lab=VPC}
N 160 -260 220 -260 {lab=VSS}
N 160 -480 160 -450 {lab=P}
N 160 -390 160 -370 {lab=Y_N}
N 160 -370 160 -320 {lab=Y_N}
N 160 -320 160 -290 {lab=Y_N}
N 160 -230 160 -210 {lab=VSS}
N 120 -420 120 -310 {lab=Y}
N 120 -310 120 -260 {lab=Y}
N -160 -370 120 -310 {lab=Y}
N -120 -310 160 -370 {lab=Y_N}
N -360 -320 -320 -320 {lab=Y}
N -320 -320 -160 -320 {lab=Y}
N 320 -320 360 -320 {lab=Y_N}
N 160 -320 320 -320 {lab=Y_N}
N 0 -190 0 -170 {lab=DISCHG}
N 0 -130 0 -40 {lab=VSS}
N -320 -130 -30 -130 {lab=Y}
N 30 -130 320 -130 {lab=Y_N}
N -380 -20 -360 -20 {lab=CX}
N -320 -20 -260 -20 {lab=VSS}
N -320 -320 -320 -130 {lab=Y}
N -320 -130 -320 -50 {lab=Y}
N 360 -20 380 -20 {lab=CX}
N 260 -20 320 -20 {lab=VSS}
N 320 -320 320 -130 {lab=Y_N}
N 320 -130 320 -50 {lab=Y_N}
N -380 110 -360 110 {lab=A_N}
N 360 110 380 110 {lab=A}
N -320 110 -260 110 {lab=VSS}
N 260 110 320 110 {lab=VSS}
N -320 10 -320 80 {lab=NY}
N 320 10 320 80 {lab=NY_N}
N -60 240 -40 240 {lab=EVAL}
N 0 240 60 240 {lab=VSS}
N -320 140 -320 180 {lab=X}
N -320 180 0 180 {lab=X}
N 0 180 320 180 {lab=X}
N 320 140 320 180 {lab=X}
N 0 180 0 210 {lab=X}
N 0 270 0 290 {lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -540 0 0 {name=MP1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -60 -540 0 0 {name=l1 sig_type=std_logic lab=DISCHG}
C {lab_pin.sym} 60 -540 2 0 {name=l2 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 0 -590 2 0 {name=l3 sig_type=std_logic lab=VPC}
C {lab_wire.sym} -80 -480 0 0 {name=l4 sig_type=std_logic lab=P}
C {sg13g2_pr/sg13_lv_pmos.sym} -140 -420 0 1 {name=MP2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 -260 0 1 {name=MN1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 -420 0 0 {name=l5 sig_type=std_logic lab=VPC}
C {lab_pin.sym} -220 -260 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -160 -210 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -420 0 0 {name=MP3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -260 0 0 {name=MN2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -420 2 0 {name=l8 sig_type=std_logic lab=VPC}
C {lab_pin.sym} 220 -260 2 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 160 -210 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {opin.sym} -360 -320 2 0 {name=p11 lab=Y}
C {opin.sym} 360 -320 0 0 {name=p12 lab=Y_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 3 1 {name=MN7
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 0 -190 2 0 {name=l13 sig_type=std_logic lab=DISCHG}
C {lab_pin.sym} 0 -40 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -20 0 0 {name=MN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 -20 0 1 {name=MN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 -20 0 0 {name=l15 sig_type=std_logic lab=CX}
C {lab_pin.sym} -260 -20 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 -20 2 0 {name=l17 sig_type=std_logic lab=CX}
C {lab_pin.sym} 260 -20 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 110 0 0 {name=MN5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 110 0 1 {name=MN6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -380 110 0 0 {name=l19 sig_type=std_logic lab=A_N}
C {lab_pin.sym} 380 110 2 0 {name=l20 sig_type=std_logic lab=A}
C {lab_pin.sym} -260 110 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 110 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -320 50 0 0 {name=l23 sig_type=std_logic lab=NY}
C {lab_wire.sym} 320 50 2 0 {name=l24 sig_type=std_logic lab=NY_N}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 240 0 0 {name=MN8
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 240 0 0 {name=l25 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 60 240 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -160 180 0 0 {name=l27 sig_type=std_logic lab=X}
C {lab_pin.sym} 0 290 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {ipin.sym} -560 -530 0 0 {name=p29 lab=A}
C {ipin.sym} -560 -500 0 0 {name=p30 lab=A_N}
C {ipin.sym} -560 -470 0 0 {name=p31 lab=DISCHG}
C {ipin.sym} -560 -440 0 0 {name=p32 lab=EVAL}
C {ipin.sym} -560 -410 0 0 {name=p33 lab=CX}
C {iopin.sym} -580 -370 2 0 {name=p34 lab=VPC}
C {iopin.sym} -580 -340 2 0 {name=p35 lab=VSS}
