v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_units in parallel} -290 -505 0 0 0.2 0.2 {layer=13}
T {mirror_units in parallel} 290 -505 0 1 0.2 0.2 {layer=13}
T {pair_units in parallel} -290 -305 0 0 0.2 0.2 {layer=13}
T {pair_units in parallel} 290 -305 0 1 0.2 0.2 {layer=13}
T {tail_units in parallel} -290 -105 0 0 0.2 0.2 {layer=13}
T {tail_units in parallel} 290 -105 0 1 0.2 0.2 {layer=13}
T {deg_segments in series} -70 -210 0 0 0.2 0.2 {layer=13}
N -440 -560 -300 -560 {lab=VDD}
N -300 -560 -290 -560 {lab=VDD}
N -290 -560 290 -560 {lab=VDD}
N 290 -560 300 -560 {lab=VDD}
N -440 40 -300 40 {lab=VSS}
N -300 40 -290 40 {lab=VSS}
N -290 40 290 40 {lab=VSS}
N 290 40 300 40 {lab=VSS}
N -300 -560 -300 -490 {lab=VDD}
N -300 -430 -300 -360 {lab=D1}
N -300 -360 -300 -290 {lab=D1}
N -300 -230 -300 -160 {lab=S1}
N -300 -160 -300 -90 {lab=S1}
N -300 -30 -300 40 {lab=VSS}
N -300 -460 -290 -460 {lab=VDD}
N -290 -560 -290 -460 {lab=VDD}
N -300 -260 -290 -260 {lab=VSS}
N -290 -260 -290 -210 {lab=VSS}
N -300 -60 -290 -60 {lab=VSS}
N -290 -60 -290 40 {lab=VSS}
N 300 -560 300 -490 {lab=VDD}
N 300 -430 300 -360 {lab=OUT}
N 300 -360 300 -290 {lab=OUT}
N 300 -230 300 -160 {lab=S2}
N 300 -160 300 -90 {lab=S2}
N 300 -30 300 40 {lab=VSS}
N 290 -460 300 -460 {lab=VDD}
N 290 -560 290 -460 {lab=VDD}
N 290 -260 300 -260 {lab=VSS}
N 290 -260 290 -210 {lab=VSS}
N 290 -60 300 -60 {lab=VSS}
N 290 -60 290 40 {lab=VSS}
N -380 -360 -300 -360 {lab=D1}
N -380 -460 -380 -360 {lab=D1}
N -380 -460 -340 -460 {lab=D1}
N -300 -160 -30 -160 {lab=S1}
N 30 -160 300 -160 {lab=S2}
N 300 -360 440 -360 {lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -260 0 0 {name=M1
units=\{pair_units\}
w=\{pair_w\}
l=\{pair_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -260 0 1 {name=M2
units=\{pair_units\}
w=\{pair_w\}
l=\{pair_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -60 0 0 {name=T1
units=\{tail_units\}
w=\{tail_w\}
l=\{tail_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -60 0 1 {name=T2
units=\{tail_units\}
w=\{tail_w\}
l=\{tail_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -460 0 0 {name=M3
units=\{mirror_units\}
w=\{mirror_w\}
l=\{mirror_l\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -460 0 1 {name=M4
units=\{mirror_units\}
w=\{mirror_w\}
l=\{mirror_l\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 -160 3 0 {name=R
segments=\{deg_segments\}
w=\{deg_w\}
l=\{deg_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -290 -210 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 290 -210 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -460 0 1 {name=l3 sig_type=std_logic lab=D1}
C {lab_pin.sym} 340 -60 0 1 {name=l4 sig_type=std_logic lab=VBN}
C {lab_wire.sym} -340 -360 0 0 {name=l5 sig_type=std_logic lab=D1}
C {lab_wire.sym} -160 -160 0 0 {name=l6 sig_type=std_logic lab=S1}
C {lab_wire.sym} 160 -160 0 0 {name=l7 sig_type=std_logic lab=S2}
C {ipin.sym} -340 -260 0 0 {name=p1 lab=INP}
C {ipin.sym} 340 -260 0 1 {name=p2 lab=INN}
C {opin.sym} 440 -360 0 0 {name=p3 lab=OUT}
C {ipin.sym} -340 -60 0 0 {name=p4 lab=VBN}
C {iopin.sym} -440 -560 0 1 {name=p5 lab=VDD}
C {iopin.sym} -440 40 0 1 {name=p6 lab=VSS}
