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
T {half_segments in series each} -60 -200 0 0 0.2 0.2 {layer=13}
T {base_units, switches on} -300 -5 0 0 0.2 0.2 {layer=13}
T {trim0_units} -60 -5 0 0 0.2 0.2 {layer=13}
T {trim1_units} 140 -5 0 0 0.2 0.2 {layer=13}
T {trim2_units} 340 -5 0 0 0.2 0.2 {layer=13}
T {trim3_units} 540 -5 0 0 0.2 0.2 {layer=13}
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
C {sg13g2_pr/rppd.sym} -100 -140 0 0 {name=RA
segments=\{half_segments\}
w=\{deg_w\}
l=\{deg_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 100 -140 0 0 {name=RB
segments=\{half_segments\}
w=\{deg_w\}
l=\{deg_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 60 0 0 {name=TB
units=\{base_units\}
w=\{tail_w\}
l=\{tail_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 160 0 0 {name=SWB
units=\{base_units\}
w=\{switch_w\}
l=\{switch_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 60 0 0 {name=T0
units=\{trim0_units\}
w=\{tail_w\}
l=\{tail_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 160 0 0 {name=SW0
units=\{trim0_units\}
w=\{switch_w\}
l=\{switch_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 60 0 0 {name=T1
units=\{trim1_units\}
w=\{tail_w\}
l=\{tail_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 160 0 0 {name=SW1
units=\{trim1_units\}
w=\{switch_w\}
l=\{switch_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 60 0 0 {name=T2
units=\{trim2_units\}
w=\{tail_w\}
l=\{tail_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 160 0 0 {name=SW2
units=\{trim2_units\}
w=\{switch_w\}
l=\{switch_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=T3
units=\{trim3_units\}
w=\{tail_w\}
l=\{tail_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 160 0 0 {name=SW3
units=\{trim3_units\}
w=\{switch_w\}
l=\{switch_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -300 -430 0 0 {name=l1 sig_type=std_logic lab=D1}
C {lab_pin.sym} -340 -460 0 0 {name=l2 sig_type=std_logic lab=D1}
C {lab_pin.sym} -300 -490 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 -460 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -430 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 340 -460 0 0 {name=l6 sig_type=std_logic lab=D1}
C {lab_pin.sym} 300 -490 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -460 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 -290 0 0 {name=l9 sig_type=std_logic lab=D1}
C {lab_pin.sym} -340 -260 0 0 {name=l10 sig_type=std_logic lab=INP}
C {lab_pin.sym} -300 -230 0 0 {name=l11 sig_type=std_logic lab=S1}
C {lab_pin.sym} -300 -260 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -290 0 0 {name=l13 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 340 -260 0 0 {name=l14 sig_type=std_logic lab=INN}
C {lab_pin.sym} 300 -230 0 0 {name=l15 sig_type=std_logic lab=S2}
C {lab_pin.sym} 300 -260 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 -170 0 0 {name=l17 sig_type=std_logic lab=S1}
C {lab_pin.sym} -100 -110 0 0 {name=l18 sig_type=std_logic lab=SC}
C {lab_pin.sym} 100 -170 0 0 {name=l19 sig_type=std_logic lab=SC}
C {lab_pin.sym} 100 -110 0 0 {name=l20 sig_type=std_logic lab=S2}
C {lab_pin.sym} -300 30 0 0 {name=l21 sig_type=std_logic lab=SC}
C {lab_pin.sym} -340 60 0 0 {name=l22 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -300 90 0 0 {name=l23 sig_type=std_logic lab=NB}
C {lab_pin.sym} -300 60 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 130 0 0 {name=l25 sig_type=std_logic lab=NB}
C {lab_pin.sym} -340 160 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -300 190 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 160 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 30 0 0 {name=l29 sig_type=std_logic lab=SC}
C {lab_pin.sym} -140 60 0 0 {name=l30 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -100 90 0 0 {name=l31 sig_type=std_logic lab=N0}
C {lab_pin.sym} -100 60 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 130 0 0 {name=l33 sig_type=std_logic lab=N0}
C {lab_pin.sym} -140 160 0 0 {name=l34 sig_type=std_logic lab=G6TRIM0}
C {lab_pin.sym} -100 190 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 160 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 30 0 0 {name=l37 sig_type=std_logic lab=SC}
C {lab_pin.sym} 60 60 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 100 90 0 0 {name=l39 sig_type=std_logic lab=N1}
C {lab_pin.sym} 100 60 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 130 0 0 {name=l41 sig_type=std_logic lab=N1}
C {lab_pin.sym} 60 160 0 0 {name=l42 sig_type=std_logic lab=G6TRIM1}
C {lab_pin.sym} 100 190 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 160 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 30 0 0 {name=l45 sig_type=std_logic lab=SC}
C {lab_pin.sym} 260 60 0 0 {name=l46 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 300 90 0 0 {name=l47 sig_type=std_logic lab=N2}
C {lab_pin.sym} 300 60 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 130 0 0 {name=l49 sig_type=std_logic lab=N2}
C {lab_pin.sym} 260 160 0 0 {name=l50 sig_type=std_logic lab=G6TRIM2}
C {lab_pin.sym} 300 190 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 160 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 30 0 0 {name=l53 sig_type=std_logic lab=SC}
C {lab_pin.sym} 460 60 0 0 {name=l54 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 500 90 0 0 {name=l55 sig_type=std_logic lab=N3}
C {lab_pin.sym} 500 60 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 130 0 0 {name=l57 sig_type=std_logic lab=N3}
C {lab_pin.sym} 460 160 0 0 {name=l58 sig_type=std_logic lab=G6TRIM3}
C {lab_pin.sym} 500 190 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 160 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {ipin.sym} -700 -560 0 0 {name=p1 lab=INP}
C {ipin.sym} -700 -520 0 0 {name=p2 lab=INN}
C {opin.sym} -700 -480 0 0 {name=p3 lab=OUT}
C {ipin.sym} -700 -440 0 0 {name=p4 lab=VBN}
C {ipin.sym} -700 -400 0 0 {name=p5 lab=G6TRIM3}
C {ipin.sym} -700 -360 0 0 {name=p6 lab=G6TRIM2}
C {ipin.sym} -700 -320 0 0 {name=p7 lab=G6TRIM1}
C {ipin.sym} -700 -280 0 0 {name=p8 lab=G6TRIM0}
C {iopin.sym} -700 -240 0 0 {name=p9 lab=VDD}
C {iopin.sym} -700 -200 0 0 {name=p10 lab=VSS}
