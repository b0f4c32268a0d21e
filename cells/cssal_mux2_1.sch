v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CSSAL MUX2, Y = S ? B : A} -720 -610 0 0 0.5 0.5 {}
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
N -500 -320 -460 -320 {lab=Y}
N -460 -320 -160 -320 {lab=Y}
N 460 -320 500 -320 {lab=Y_N}
N 160 -320 460 -320 {lab=Y_N}
N 0 -190 0 -170 {lab=DISCHG}
N 0 -130 0 -40 {lab=VSS}
N -460 -130 -30 -130 {lab=Y}
N 30 -130 460 -130 {lab=Y_N}
N -520 -20 -500 -20 {lab=CX}
N -460 -20 -400 -20 {lab=VSS}
N -460 -320 -460 -130 {lab=Y}
N -460 -130 -460 -50 {lab=Y}
N 500 -20 520 -20 {lab=CX}
N 400 -20 460 -20 {lab=VSS}
N 460 -320 460 -130 {lab=Y_N}
N 460 -130 460 -50 {lab=Y_N}
N -460 10 -460 80 {lab=NY}
N -460 80 -360 80 {lab=NY}
N -360 80 -160 80 {lab=NY}
N -360 80 -360 100 {lab=NY}
N -160 80 -160 100 {lab=NY}
N 460 10 460 80 {lab=NY_N}
N 460 80 360 80 {lab=NY_N}
N 360 80 160 80 {lab=NY_N}
N 360 80 360 100 {lab=NY_N}
N 160 80 160 100 {lab=NY_N}
N -420 130 -400 130 {lab=S}
N -360 130 -300 130 {lab=VSS}
N -420 230 -400 230 {lab=B_N}
N -360 230 -300 230 {lab=VSS}
N -360 160 -360 200 {lab=N1}
N -360 260 -360 290 {lab=X}
N -220 130 -200 130 {lab=S_N}
N -160 130 -100 130 {lab=VSS}
N -220 230 -200 230 {lab=A_N}
N -160 230 -100 230 {lab=VSS}
N -160 160 -160 200 {lab=N2}
N -160 260 -160 290 {lab=X}
N 400 130 420 130 {lab=S}
N 300 130 360 130 {lab=VSS}
N 400 230 420 230 {lab=B}
N 300 230 360 230 {lab=VSS}
N 360 160 360 200 {lab=N1_N}
N 360 260 360 290 {lab=X}
N 200 130 220 130 {lab=S_N}
N 100 130 160 130 {lab=VSS}
N 200 230 220 230 {lab=A}
N 100 230 160 230 {lab=VSS}
N 160 160 160 200 {lab=N2_N}
N 160 260 160 290 {lab=X}
N -360 290 -160 290 {lab=X}
N -160 290 0 290 {lab=X}
N 0 290 160 290 {lab=X}
N 160 290 360 290 {lab=X}
N 0 290 0 330 {lab=X}
N -60 360 -40 360 {lab=EVAL}
N 0 360 60 360 {lab=VSS}
N 0 390 0 410 {lab=VSS}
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
C {opin.sym} -500 -320 2 0 {name=p11 lab=Y}
C {opin.sym} 500 -320 0 0 {name=p12 lab=Y_N}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -20 0 0 {name=MN3
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -20 0 1 {name=MN4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -520 -20 0 0 {name=l15 sig_type=std_logic lab=CX}
C {lab_pin.sym} -400 -20 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -20 2 0 {name=l17 sig_type=std_logic lab=CX}
C {lab_pin.sym} 400 -20 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -460 50 0 0 {name=l19 sig_type=std_logic lab=NY}
C {lab_wire.sym} 460 50 2 0 {name=l20 sig_type=std_logic lab=NY_N}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 130 0 0 {name=MN5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -420 130 0 0 {name=l21 sig_type=std_logic lab=S}
C {lab_pin.sym} -300 130 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 230 0 0 {name=MN6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -420 230 0 0 {name=l23 sig_type=std_logic lab=B_N}
C {lab_pin.sym} -300 230 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -360 180 0 0 {name=l25 sig_type=std_logic lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 130 0 0 {name=MN9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 130 0 0 {name=l26 sig_type=std_logic lab=S_N}
C {lab_pin.sym} -100 130 2 0 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 230 0 0 {name=MN10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -220 230 0 0 {name=l28 sig_type=std_logic lab=A_N}
C {lab_pin.sym} -100 230 2 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_wire.sym} -160 180 0 0 {name=l30 sig_type=std_logic lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 130 0 1 {name=MN11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 130 2 0 {name=l31 sig_type=std_logic lab=S}
C {lab_pin.sym} 300 130 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 230 0 1 {name=MN12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 230 2 0 {name=l33 sig_type=std_logic lab=B}
C {lab_pin.sym} 300 230 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 360 180 0 1 {name=l35 sig_type=std_logic lab=N1_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 130 0 1 {name=MN13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 130 2 0 {name=l36 sig_type=std_logic lab=S_N}
C {lab_pin.sym} 100 130 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 230 0 1 {name=MN14
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 230 2 0 {name=l38 sig_type=std_logic lab=A}
C {lab_pin.sym} 100 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 160 180 0 1 {name=l40 sig_type=std_logic lab=N2_N}
C {lab_wire.sym} -260 290 0 0 {name=l41 sig_type=std_logic lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 360 0 0 {name=MN8
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 360 0 0 {name=l42 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 60 360 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 410 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {ipin.sym} -700 -530 0 0 {name=p45 lab=A}
C {ipin.sym} -700 -500 0 0 {name=p46 lab=A_N}
C {ipin.sym} -700 -470 0 0 {name=p47 lab=B}
C {ipin.sym} -700 -440 0 0 {name=p48 lab=B_N}
C {ipin.sym} -700 -410 0 0 {name=p49 lab=S}
C {ipin.sym} -700 -380 0 0 {name=p50 lab=S_N}
C {ipin.sym} -700 -350 0 0 {name=p51 lab=DISCHG}
C {ipin.sym} -700 -320 0 0 {name=p52 lab=EVAL}
C {ipin.sym} -700 -290 0 0 {name=p53 lab=CX}
C {iopin.sym} -720 -250 2 0 {name=p54 lab=VPC}
C {iopin.sym} -720 -220 2 0 {name=p55 lab=VSS}
