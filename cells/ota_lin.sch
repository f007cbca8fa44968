v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -680 -560 -680 -490 {lab=VDD}
N -680 -430 -680 -360 {lab=D1}
N -680 -360 -680 -290 {lab=D1}
N -680 -230 -680 -160 {lab=S1}
N -680 -160 -680 -90 {lab=S1}
N -680 -30 -680 40 {lab=VSS}
N -680 -460 -670 -460 {lab=VDD}
N -670 -560 -670 -460 {lab=VDD}
N -680 -260 -670 -260 {lab=VSS}
N -670 -260 -670 -210 {lab=VSS}
N -680 -60 -670 -60 {lab=VSS}
N -670 -60 -670 40 {lab=VSS}
N -480 -560 -480 -490 {lab=VDD}
N -480 -430 -480 -360 {lab=D1}
N -480 -360 -480 -290 {lab=D1}
N -480 -230 -480 -160 {lab=S1}
N -480 -160 -480 -90 {lab=S1}
N -480 -30 -480 40 {lab=VSS}
N -480 -460 -470 -460 {lab=VDD}
N -470 -560 -470 -460 {lab=VDD}
N -480 -260 -470 -260 {lab=VSS}
N -470 -260 -470 -210 {lab=VSS}
N -480 -60 -470 -60 {lab=VSS}
N -470 -60 -470 40 {lab=VSS}
N 680 -560 680 -490 {lab=VDD}
N 680 -430 680 -360 {lab=OUT}
N 680 -360 680 -290 {lab=OUT}
N 680 -230 680 -160 {lab=S2}
N 680 -160 680 -90 {lab=S2}
N 680 -30 680 40 {lab=VSS}
N 670 -460 680 -460 {lab=VDD}
N 670 -560 670 -460 {lab=VDD}
N 670 -260 680 -260 {lab=VSS}
N 670 -260 670 -210 {lab=VSS}
N 670 -60 680 -60 {lab=VSS}
N 670 -60 670 40 {lab=VSS}
N 480 -560 480 -490 {lab=VDD}
N 480 -430 480 -360 {lab=OUT}
N 480 -360 480 -290 {lab=OUT}
N 480 -230 480 -160 {lab=S2}
N 480 -160 480 -90 {lab=S2}
N 480 -30 480 40 {lab=VSS}
N 470 -460 480 -460 {lab=VDD}
N 470 -560 470 -460 {lab=VDD}
N 470 -260 480 -260 {lab=VSS}
N 470 -260 470 -210 {lab=VSS}
N 470 -60 480 -60 {lab=VSS}
N 470 -60 470 40 {lab=VSS}
N -680 -360 -480 -360 {lab=D1}
N 480 -360 680 -360 {lab=OUT}
N 680 -360 820 -360 {lab=OUT}
N -680 -160 -480 -160 {lab=S1}
N -480 -160 -450 -160 {lab=S1}
N 480 -160 680 -160 {lab=S2}
N 450 -160 480 -160 {lab=S2}
N -390 -160 -330 -160 {lab=R1}
N -270 -160 -210 -160 {lab=R2}
N -150 -160 -90 -160 {lab=R3}
N -30 -160 30 -160 {lab=R4}
N 90 -160 150 -160 {lab=R5}
N 210 -160 270 -160 {lab=R6}
N 330 -160 390 -160 {lab=R7}
N -820 -560 -680 -560 {lab=VDD}
N -680 -560 -670 -560 {lab=VDD}
N -670 -560 -480 -560 {lab=VDD}
N -480 -560 -470 -560 {lab=VDD}
N -470 -560 470 -560 {lab=VDD}
N 470 -560 480 -560 {lab=VDD}
N 480 -560 670 -560 {lab=VDD}
N 670 -560 680 -560 {lab=VDD}
N -820 40 -680 40 {lab=VSS}
N -680 40 -670 40 {lab=VSS}
N -670 40 -480 40 {lab=VSS}
N -480 40 -470 40 {lab=VSS}
N 480 40 670 40 {lab=VSS}
N 670 40 680 40 {lab=VSS}
N 680 40 820 40 {lab=VSS}
N 470 40 480 40 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -260 0 0 {name=M1A
w=\{pair_w\}
l=\{pair_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -260 0 0 {name=M1B
w=\{pair_w\}
l=\{pair_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -260 0 1 {name=M2A
w=\{pair_w\}
l=\{pair_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -260 0 1 {name=M2B
w=\{pair_w\}
l=\{pair_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 -60 0 0 {name=T1A
w=\{tail_w\}
l=\{tail_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -60 0 0 {name=T1B
w=\{tail_w\}
l=\{tail_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -60 0 1 {name=T2A
w=\{tail_w\}
l=\{tail_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -60 0 1 {name=T2B
w=\{tail_w\}
l=\{tail_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 -460 0 0 {name=M3A
w=\{mirror_w\}
l=\{mirror_l\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 -460 0 0 {name=M3B
w=\{mirror_w\}
l=\{mirror_l\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -460 0 1 {name=M4A
w=\{mirror_w\}
l=\{mirror_l\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -460 0 1 {name=M4B
w=\{mirror_w\}
l=\{mirror_l\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -420 -160 3 0 {name=R1
w=\{deg_w\}
l=\{deg_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -300 -160 3 0 {name=R2
w=\{deg_w\}
l=\{deg_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -180 -160 3 0 {name=R3
w=\{deg_w\}
l=\{deg_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -60 -160 3 0 {name=R4
w=\{deg_w\}
l=\{deg_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 60 -160 3 0 {name=R5
w=\{deg_w\}
l=\{deg_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 180 -160 3 0 {name=R6
w=\{deg_w\}
l=\{deg_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 300 -160 3 0 {name=R7
w=\{deg_w\}
l=\{deg_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 420 -160 3 0 {name=R8
w=\{deg_w\}
l=\{deg_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -670 -210 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -720 -460 0 0 {name=l2 sig_type=std_logic lab=D1}
C {lab_pin.sym} -470 -210 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -520 -460 0 0 {name=l4 sig_type=std_logic lab=D1}
C {lab_pin.sym} -520 -260 0 0 {name=l5 sig_type=std_logic lab=INP}
C {lab_pin.sym} -520 -60 0 0 {name=l6 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 670 -210 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -460 0 1 {name=l8 sig_type=std_logic lab=D1}
C {lab_pin.sym} 720 -60 0 1 {name=l9 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 470 -210 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -460 0 1 {name=l11 sig_type=std_logic lab=D1}
C {lab_pin.sym} 520 -260 0 1 {name=l12 sig_type=std_logic lab=INN}
C {lab_pin.sym} 520 -60 0 1 {name=l13 sig_type=std_logic lab=VBN}
C {lab_wire.sym} -350 -160 0 0 {name=l14 sig_type=std_logic lab=R1}
C {lab_wire.sym} -230 -160 0 0 {name=l15 sig_type=std_logic lab=R2}
C {lab_wire.sym} -110 -160 0 0 {name=l16 sig_type=std_logic lab=R3}
C {lab_wire.sym} 10 -160 0 0 {name=l17 sig_type=std_logic lab=R4}
C {lab_wire.sym} 130 -160 0 0 {name=l18 sig_type=std_logic lab=R5}
C {lab_wire.sym} 250 -160 0 0 {name=l19 sig_type=std_logic lab=R6}
C {lab_wire.sym} 370 -160 0 0 {name=l20 sig_type=std_logic lab=R7}
C {lab_wire.sym} -570 -160 0 0 {name=l21 sig_type=std_logic lab=S1}
C {lab_wire.sym} 590 -160 0 0 {name=l22 sig_type=std_logic lab=S2}
C {lab_wire.sym} -570 -360 0 0 {name=l23 sig_type=std_logic lab=D1}
C {lab_pin.sym} 820 40 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {ipin.sym} -720 -260 0 0 {name=p1 lab=INP}
C {ipin.sym} 720 -260 0 1 {name=p2 lab=INN}
C {opin.sym} 820 -360 0 0 {name=p3 lab=OUT}
C {ipin.sym} -720 -60 0 0 {name=p4 lab=VBN}
C {iopin.sym} -820 -560 0 1 {name=p5 lab=VDD}
C {iopin.sym} -820 40 0 1 {name=p6 lab=VSS}
