v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CSSAL XOR2, Y = A ^ B} -720 -610 0 0 0.5 0.5 {}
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
N -60 510 -40 510 {lab=EVAL}
N 0 540 0 560 {lab=VSS}
N 0 510 60 510 {lab=VSS}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -20 510 0 0 {name=MN8
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -60 510 0 0 {name=l33 sig_type=std_logic lab=EVAL}
C {lab_pin.sym} 0 560 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 60 510 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {ipin.sym} -700 -530 0 0 {name=p45 lab=A}
C {ipin.sym} -700 -500 0 0 {name=p46 lab=A_N}
C {ipin.sym} -700 -470 0 0 {name=p47 lab=B}
C {ipin.sym} -700 -440 0 0 {name=p48 lab=B_N}
C {ipin.sym} -700 -410 0 0 {name=p49 lab=DISCHG}
C {ipin.sym} -700 -380 0 0 {name=p50 lab=EVAL}
C {ipin.sym} -700 -350 0 0 {name=p51 lab=CX}
C {iopin.sym} -720 -310 2 0 {name=p52 lab=VPC}
C {iopin.sym} -720 -280 2 0 {name=p53 lab=VSS}
N -460 10 -460 30 {lab=NY}
C {lab_pin.sym} -460 30 0 0 {name=l101 sig_type=std_logic lab=NY}
N 460 10 460 30 {lab=NY_N}
C {lab_pin.sym} 460 30 2 0 {name=l102 sig_type=std_logic lab=NY_N}
N 0 450 0 480 {lab=X}
C {lab_pin.sym} 0 450 2 0 {name=l103 sig_type=std_logic lab=X}
N -280 80 -280 60 {lab=NY}
C {lab_pin.sym} -280 60 0 0 {name=l104 sig_type=std_logic lab=NY}
N -320 110 -340 110 {lab=A}
C {lab_pin.sym} -340 110 0 0 {name=l105 sig_type=std_logic lab=A}
N -280 140 -280 160 {lab=N1}
C {lab_pin.sym} -280 160 0 0 {name=l106 sig_type=std_logic lab=N1}
N -280 110 -240 110 {lab=VSS}
C {lab_pin.sym} -240 110 2 0 {name=l107 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 110 0 0 {name=MN5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -80 80 -80 60 {lab=NY}
C {lab_pin.sym} -80 60 0 0 {name=l108 sig_type=std_logic lab=NY}
N -120 110 -140 110 {lab=A_N}
C {lab_pin.sym} -140 110 0 0 {name=l109 sig_type=std_logic lab=A_N}
N -80 140 -80 160 {lab=N1_N}
C {lab_pin.sym} -80 160 0 0 {name=l110 sig_type=std_logic lab=N1_N}
N -80 110 -40 110 {lab=VSS}
C {lab_pin.sym} -40 110 2 0 {name=l111 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 110 0 0 {name=MN9
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 80 80 80 60 {lab=NY_N}
C {lab_pin.sym} 80 60 2 0 {name=l112 sig_type=std_logic lab=NY_N}
N 120 110 140 110 {lab=A_N}
C {lab_pin.sym} 140 110 2 0 {name=l113 sig_type=std_logic lab=A_N}
N 80 140 80 160 {lab=N1}
C {lab_pin.sym} 80 160 2 0 {name=l114 sig_type=std_logic lab=N1}
N 80 110 40 110 {lab=VSS}
C {lab_pin.sym} 40 110 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 110 0 1 {name=MN6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 280 80 280 60 {lab=NY_N}
C {lab_pin.sym} 280 60 2 0 {name=l116 sig_type=std_logic lab=NY_N}
N 320 110 340 110 {lab=A}
C {lab_pin.sym} 340 110 2 0 {name=l117 sig_type=std_logic lab=A}
N 280 140 280 160 {lab=N1_N}
C {lab_pin.sym} 280 160 2 0 {name=l118 sig_type=std_logic lab=N1_N}
N 280 110 240 110 {lab=VSS}
C {lab_pin.sym} 240 110 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 110 0 1 {name=MN10
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N -160 270 -160 250 {lab=N1}
C {lab_pin.sym} -160 250 0 0 {name=l120 sig_type=std_logic lab=N1}
N -200 300 -220 300 {lab=B}
C {lab_pin.sym} -220 300 0 0 {name=l121 sig_type=std_logic lab=B}
N -160 330 -160 350 {lab=X}
C {lab_pin.sym} -160 350 0 0 {name=l122 sig_type=std_logic lab=X}
N -160 300 -120 300 {lab=VSS}
C {lab_pin.sym} -120 300 2 0 {name=l123 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 300 0 0 {name=MN11
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
N 160 270 160 250 {lab=N1_N}
C {lab_pin.sym} 160 250 2 0 {name=l124 sig_type=std_logic lab=N1_N}
N 200 300 220 300 {lab=B_N}
C {lab_pin.sym} 220 300 2 0 {name=l125 sig_type=std_logic lab=B_N}
N 160 330 160 350 {lab=X}
C {lab_pin.sym} 160 350 2 0 {name=l126 sig_type=std_logic lab=X}
N 160 300 120 300 {lab=VSS}
C {lab_pin.sym} 120 300 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 300 0 1 {name=MN12
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {N1 and N1_N are the twin branch nodes,
named as a pair for the rail-balance deck.} 160 380 0 0 0.3 0.3 {}
