v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair_units in parallel} -10 -45 0 1 0.2 0.2 {layer=13}
T {deg_segments in series, 2 µm each} -10 105 0 1 0.2 0.2 {layer=13}
N 20 -80 20 -30 {lab=D}
N 20 30 20 80 {lab=S}
N 20 140 20 180 {lab=VSS}
N 20 0 40 0 {lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
units=\{pair_units\}
w=\{pair_w\}
l=\{pair_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 20 110 0 0 {name=R
segments=\{deg_segments\}
w=\{deg_w\}
l=\{deg_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 40 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 20 60 3 1 {name=l2 sig_type=std_logic lab=S}
C {iopin.sym} 20 -80 3 0 {name=p1 lab=D}
C {ipin.sym} -20 0 0 0 {name=p2 lab=G}
C {iopin.sym} 20 180 1 0 {name=p3 lab=VSS}
