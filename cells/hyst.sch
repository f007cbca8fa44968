v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {replica_pair_units in parallel} -1460 -345 0 0 0.2 0.2 {layer=13}
T {replica_tail_units in parallel} -1460 -145 0 0 0.2 0.2 {layer=13}
T {replica_mirror_units in parallel} -1460 -545 0 0 0.2 0.2 {layer=13}
T {replica_deg_segments in series} -1360 -255 0 0 0.2 0.2 {layer=13}
T {pair_units in parallel} -860 -345 0 0 0.2 0.2 {layer=13}
T {load_segments in series} -840 -555 0 0 0.2 0.2 {layer=13}
T {half_segments in series each} -820 -255 0 0 0.2 0.2 {layer=13}
T {base_units, switches on} -960 -45 0 0 0.2 0.2 {layer=13}
T {trim0_units} -810 -45 0 0 0.2 0.2 {layer=13}
T {trim1_units} -660 -45 0 0 0.2 0.2 {layer=13}
T {trim2_units} -510 -45 0 0 0.2 0.2 {layer=13}
T {trim3_units} -360 -45 0 0 0.2 0.2 {layer=13}
T {step_tail_units} -380 -195 0 0 0.2 0.2 {layer=13}
T {amp_units in parallel} -60 -345 0 0 0.2 0.2 {layer=13}
T {amp_tail_units} 40 -195 0 0 0.2 0.2 {layer=13}
T {out_tail_units} 340 -345 0 0 0.2 0.2 {layer=13}
T {f2_units in parallel} 940 -45 0 0 0.2 0.2 {layer=13}
T {f1_units in parallel} 1290 -45 0 0 0.2 0.2 {layer=13}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -300 0 0 {name=RM1
units=\{replica_pair_units\}
w=\{replica_pair_w\}
l=\{replica_pair_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -300 0 0 {name=RM2
units=\{replica_pair_units\}
w=\{replica_pair_w\}
l=\{replica_pair_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -100 0 0 {name=RT1
units=\{replica_tail_units\}
w=\{replica_tail_w\}
l=\{replica_tail_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1200 -100 0 0 {name=RT2
units=\{replica_tail_units\}
w=\{replica_tail_w\}
l=\{replica_tail_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -500 0 0 {name=RM3
units=\{replica_mirror_units\}
w=\{replica_mirror_w\}
l=\{replica_mirror_l\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1200 -500 0 0 {name=RM4
units=\{replica_mirror_units\}
w=\{replica_mirror_w\}
l=\{replica_mirror_l\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -1300 -200 0 0 {name=RR
segments=\{replica_deg_segments\}
w=\{replica_deg_w\}
l=\{replica_deg_l\}
body=VSS
b=0
}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 0 0 0 {name=TK
w=\{unit_w\}
l=\{unit_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 -500 0 0 {name=PK1
w=\{shift_mirror_w\}
l=\{shift_mirror_l\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 -350 0 0 {name=PK2
w=\{shift_mirror_w\}
l=\{shift_mirror_l\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -1600 -200 0 0 {name=RK
w=\{shift_w\}
l=\{shift_l\}
body=VSS
b=0
}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -300 0 0 {name=G4A
units=\{pair_units\}
w=\{pair_w\}
l=\{pair_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 -300 0 0 {name=G4B
units=\{pair_units\}
w=\{pair_w\}
l=\{pair_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -780 -500 0 0 {name=RLA
segments=\{load_segments\}
w=\{load_w\}
l=\{load_l\}
body=VSS
b=0
}
C {sg13g2_pr/rppd.sym} -580 -500 0 0 {name=RLB
segments=\{load_segments\}
w=\{load_w\}
l=\{load_l\}
body=VSS
b=0
}
C {sg13g2_pr/rppd.sym} -760 -200 0 0 {name=R4A
segments=\{half_segments\}
w=\{deg_w\}
l=\{deg_l\}
body=VSS
b=0
}
C {sg13g2_pr/rppd.sym} -640 -200 0 0 {name=R4B
segments=\{half_segments\}
w=\{deg_w\}
l=\{deg_l\}
body=VSS
b=0
}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 0 0 0 {name=TB
units=\{base_units\}
w=\{unit_w\}
l=\{unit_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 100 0 0 {name=SWB
units=\{base_units\}
w=\{unit_w\}
l=\{switch_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -750 0 0 0 {name=T0
units=\{trim0_units\}
w=\{unit_w\}
l=\{unit_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -750 100 0 0 {name=SW0
units=\{trim0_units\}
w=\{unit_w\}
l=\{switch_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 0 0 0 {name=T1
units=\{trim1_units\}
w=\{unit_w\}
l=\{unit_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 100 0 0 {name=SW1
units=\{trim1_units\}
w=\{unit_w\}
l=\{switch_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 0 0 0 {name=T2
units=\{trim2_units\}
w=\{unit_w\}
l=\{unit_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 100 0 0 {name=SW2
units=\{trim2_units\}
w=\{unit_w\}
l=\{switch_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=T3
units=\{trim3_units\}
w=\{unit_w\}
l=\{unit_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=SW3
units=\{trim3_units\}
w=\{unit_w\}
l=\{switch_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -300 0 0 {name=G3A
w=\{step_pair_w\}
l=\{step_pair_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -300 0 0 {name=G3B
w=\{step_pair_w\}
l=\{step_pair_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 -150 0 0 {name=TS
units=\{step_tail_units\}
w=\{unit_w\}
l=\{unit_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=A1
units=\{amp_units\}
w=\{amp_w\}
l=\{amp_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -300 0 0 {name=A2
units=\{amp_units\}
w=\{amp_w\}
l=\{amp_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=AL1
w=\{amp_load_w\}
l=\{amp_load_l\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=AL2
w=\{amp_load_w\}
l=\{amp_load_l\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -150 0 0 {name=TA
units=\{amp_tail_units\}
w=\{unit_w\}
l=\{unit_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=AO
w=\{amp_load_w\}
l=\{amp_load_l\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=TO
units=\{out_tail_units\}
w=\{unit_w\}
l=\{unit_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=I1P
w=\{inv_w\}
l=\{inv_l\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -300 0 0 {name=I1N
w=\{inv_w\}
l=\{inv_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -500 0 0 {name=I2P
w=\{inv_w\}
l=\{inv_l\}
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -300 0 0 {name=I2N
w=\{inv_w\}
l=\{inv_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=F2
units=\{f2_units\}
w=\{step_w\}
l=\{step_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -150 0 0 {name=SO2
w=\{f2_steer_w\}
l=\{steer_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -150 0 0 {name=SD2
w=\{f2_steer_w\}
l=\{steer_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 0 0 0 {name=F1
units=\{f1_units\}
w=\{step_w\}
l=\{step_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -150 0 0 {name=SO1
w=\{f1_steer_w\}
l=\{steer_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -150 0 0 {name=SD1
w=\{f1_steer_w\}
l=\{steer_l\}
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -1380 -330 0 0 {name=l1 sig_type=std_logic lab=D1R}
C {lab_pin.sym} -1420 -300 0 0 {name=l2 sig_type=std_logic lab=VRP}
C {lab_pin.sym} -1380 -270 0 0 {name=l3 sig_type=std_logic lab=S1R}
C {lab_pin.sym} -1380 -300 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 -330 0 0 {name=l5 sig_type=std_logic lab=VTH}
C {lab_pin.sym} -1220 -300 0 0 {name=l6 sig_type=std_logic lab=VTH}
C {lab_pin.sym} -1180 -270 0 0 {name=l7 sig_type=std_logic lab=S2R}
C {lab_pin.sym} -1180 -300 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1380 -130 0 0 {name=l9 sig_type=std_logic lab=S1R}
C {lab_pin.sym} -1420 -100 0 0 {name=l10 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -1380 -70 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1380 -100 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 -130 0 0 {name=l13 sig_type=std_logic lab=S2R}
C {lab_pin.sym} -1220 -100 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -1180 -70 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1180 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1380 -470 0 0 {name=l17 sig_type=std_logic lab=D1R}
C {lab_pin.sym} -1420 -500 0 0 {name=l18 sig_type=std_logic lab=D1R}
C {lab_pin.sym} -1380 -530 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1380 -500 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1180 -470 0 0 {name=l21 sig_type=std_logic lab=VTH}
C {lab_pin.sym} -1220 -500 0 0 {name=l22 sig_type=std_logic lab=D1R}
C {lab_pin.sym} -1180 -530 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1180 -500 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1300 -230 0 0 {name=l25 sig_type=std_logic lab=S1R}
C {lab_pin.sym} -1300 -170 0 0 {name=l26 sig_type=std_logic lab=S2R}
C {lab_pin.sym} -1580 -30 0 0 {name=l27 sig_type=std_logic lab=PK}
C {lab_pin.sym} -1620 0 0 0 {name=l28 sig_type=std_logic lab=VBH}
C {lab_pin.sym} -1580 30 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1580 0 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -1580 -470 0 0 {name=l31 sig_type=std_logic lab=PK}
C {lab_pin.sym} -1620 -500 0 0 {name=l32 sig_type=std_logic lab=PK}
C {lab_pin.sym} -1580 -530 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1580 -500 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1580 -320 0 0 {name=l35 sig_type=std_logic lab=VRP}
C {lab_pin.sym} -1620 -350 0 0 {name=l36 sig_type=std_logic lab=PK}
C {lab_pin.sym} -1580 -380 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1580 -350 0 0 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -1600 -230 0 0 {name=l39 sig_type=std_logic lab=VRP}
C {lab_pin.sym} -1600 -170 0 0 {name=l40 sig_type=std_logic lab=VR}
C {lab_pin.sym} -780 -330 0 0 {name=l41 sig_type=std_logic lab=XA}
C {lab_pin.sym} -820 -300 0 0 {name=l42 sig_type=std_logic lab=IN}
C {lab_pin.sym} -780 -270 0 0 {name=l43 sig_type=std_logic lab=S4A}
C {lab_pin.sym} -780 -300 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -330 0 0 {name=l45 sig_type=std_logic lab=XB}
C {lab_pin.sym} -620 -300 0 0 {name=l46 sig_type=std_logic lab=VTH}
C {lab_pin.sym} -580 -270 0 0 {name=l47 sig_type=std_logic lab=S4B}
C {lab_pin.sym} -580 -300 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -780 -530 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -780 -470 0 0 {name=l50 sig_type=std_logic lab=XA}
C {lab_pin.sym} -580 -530 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -580 -470 0 0 {name=l52 sig_type=std_logic lab=XB}
C {lab_pin.sym} -760 -230 0 0 {name=l53 sig_type=std_logic lab=S4A}
C {lab_pin.sym} -760 -170 0 0 {name=l54 sig_type=std_logic lab=SC4}
C {lab_pin.sym} -640 -230 0 0 {name=l55 sig_type=std_logic lab=SC4}
C {lab_pin.sym} -640 -170 0 0 {name=l56 sig_type=std_logic lab=S4B}
C {lab_pin.sym} -880 -30 0 0 {name=l57 sig_type=std_logic lab=SC4}
C {lab_pin.sym} -920 0 0 0 {name=l58 sig_type=std_logic lab=VBH}
C {lab_pin.sym} -880 30 0 0 {name=l59 sig_type=std_logic lab=NB}
C {lab_pin.sym} -880 0 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 70 0 0 {name=l61 sig_type=std_logic lab=NB}
C {lab_pin.sym} -920 100 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -880 130 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -880 100 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -730 -30 0 0 {name=l65 sig_type=std_logic lab=SC4}
C {lab_pin.sym} -770 0 0 0 {name=l66 sig_type=std_logic lab=VBH}
C {lab_pin.sym} -730 30 0 0 {name=l67 sig_type=std_logic lab=N0}
C {lab_pin.sym} -730 0 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -730 70 0 0 {name=l69 sig_type=std_logic lab=N0}
C {lab_pin.sym} -770 100 0 0 {name=l70 sig_type=std_logic lab=G4TRIM0}
C {lab_pin.sym} -730 130 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -730 100 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 -30 0 0 {name=l73 sig_type=std_logic lab=SC4}
C {lab_pin.sym} -620 0 0 0 {name=l74 sig_type=std_logic lab=VBH}
C {lab_pin.sym} -580 30 0 0 {name=l75 sig_type=std_logic lab=N1}
C {lab_pin.sym} -580 0 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 70 0 0 {name=l77 sig_type=std_logic lab=N1}
C {lab_pin.sym} -620 100 0 0 {name=l78 sig_type=std_logic lab=G4TRIM1}
C {lab_pin.sym} -580 130 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 100 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -430 -30 0 0 {name=l81 sig_type=std_logic lab=SC4}
C {lab_pin.sym} -470 0 0 0 {name=l82 sig_type=std_logic lab=VBH}
C {lab_pin.sym} -430 30 0 0 {name=l83 sig_type=std_logic lab=N2}
C {lab_pin.sym} -430 0 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -430 70 0 0 {name=l85 sig_type=std_logic lab=N2}
C {lab_pin.sym} -470 100 0 0 {name=l86 sig_type=std_logic lab=G4TRIM2}
C {lab_pin.sym} -430 130 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -430 100 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -30 0 0 {name=l89 sig_type=std_logic lab=SC4}
C {lab_pin.sym} -320 0 0 0 {name=l90 sig_type=std_logic lab=VBH}
C {lab_pin.sym} -280 30 0 0 {name=l91 sig_type=std_logic lab=N3}
C {lab_pin.sym} -280 0 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 70 0 0 {name=l93 sig_type=std_logic lab=N3}
C {lab_pin.sym} -320 100 0 0 {name=l94 sig_type=std_logic lab=G4TRIM3}
C {lab_pin.sym} -280 130 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 100 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -380 -330 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -420 -300 0 0 {name=l98 sig_type=std_logic lab=H}
C {lab_pin.sym} -380 -270 0 0 {name=l99 sig_type=std_logic lab=SG3}
C {lab_pin.sym} -380 -300 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -230 -330 0 0 {name=l101 sig_type=std_logic lab=XB}
C {lab_pin.sym} -270 -300 0 0 {name=l102 sig_type=std_logic lab=HB}
C {lab_pin.sym} -230 -270 0 0 {name=l103 sig_type=std_logic lab=SG3}
C {lab_pin.sym} -230 -300 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 -180 0 0 {name=l105 sig_type=std_logic lab=SG3}
C {lab_pin.sym} -340 -150 0 0 {name=l106 sig_type=std_logic lab=VBH}
C {lab_pin.sym} -300 -120 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -300 -150 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -330 0 0 {name=l109 sig_type=std_logic lab=YD}
C {lab_pin.sym} -20 -300 0 0 {name=l110 sig_type=std_logic lab=XA}
C {lab_pin.sym} 20 -270 0 0 {name=l111 sig_type=std_logic lab=S5}
C {lab_pin.sym} 20 -300 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -330 0 0 {name=l113 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 -300 0 0 {name=l114 sig_type=std_logic lab=XB}
C {lab_pin.sym} 220 -270 0 0 {name=l115 sig_type=std_logic lab=S5}
C {lab_pin.sym} 220 -300 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -470 0 0 {name=l117 sig_type=std_logic lab=YD}
C {lab_pin.sym} -20 -500 0 0 {name=l118 sig_type=std_logic lab=YD}
C {lab_pin.sym} 20 -530 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -500 0 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -470 0 0 {name=l121 sig_type=std_logic lab=Y}
C {lab_pin.sym} 180 -500 0 0 {name=l122 sig_type=std_logic lab=YD}
C {lab_pin.sym} 220 -530 0 0 {name=l123 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -500 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -180 0 0 {name=l125 sig_type=std_logic lab=S5}
C {lab_pin.sym} 80 -150 0 0 {name=l126 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 120 -120 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -150 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -470 0 0 {name=l129 sig_type=std_logic lab=Z}
C {lab_pin.sym} 380 -500 0 0 {name=l130 sig_type=std_logic lab=Y}
C {lab_pin.sym} 420 -530 0 0 {name=l131 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -500 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -330 0 0 {name=l133 sig_type=std_logic lab=Z}
C {lab_pin.sym} 380 -300 0 0 {name=l134 sig_type=std_logic lab=VBH}
C {lab_pin.sym} 420 -270 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 -300 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -470 0 0 {name=l137 sig_type=std_logic lab=HB}
C {lab_pin.sym} 580 -500 0 0 {name=l138 sig_type=std_logic lab=Z}
C {lab_pin.sym} 620 -530 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -500 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -330 0 0 {name=l141 sig_type=std_logic lab=HB}
C {lab_pin.sym} 580 -300 0 0 {name=l142 sig_type=std_logic lab=Z}
C {lab_pin.sym} 620 -270 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -300 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -470 0 0 {name=l145 sig_type=std_logic lab=H}
C {lab_pin.sym} 730 -500 0 0 {name=l146 sig_type=std_logic lab=HB}
C {lab_pin.sym} 770 -530 0 0 {name=l147 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 -500 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 -330 0 0 {name=l149 sig_type=std_logic lab=H}
C {lab_pin.sym} 730 -300 0 0 {name=l150 sig_type=std_logic lab=HB}
C {lab_pin.sym} 770 -270 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 770 -300 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -30 0 0 {name=l153 sig_type=std_logic lab=NF2}
C {lab_pin.sym} 980 0 0 0 {name=l154 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 1020 30 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 970 -180 0 0 {name=l157 sig_type=std_logic lab=F2}
C {lab_pin.sym} 930 -150 0 0 {name=l158 sig_type=std_logic lab=H}
C {lab_pin.sym} 970 -120 0 0 {name=l159 sig_type=std_logic lab=NF2}
C {lab_pin.sym} 970 -150 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -180 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 -150 0 0 {name=l162 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1120 -120 0 0 {name=l163 sig_type=std_logic lab=NF2}
C {lab_pin.sym} 1120 -150 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 -30 0 0 {name=l165 sig_type=std_logic lab=NF1}
C {lab_pin.sym} 1330 0 0 0 {name=l166 sig_type=std_logic lab=VBS}
C {lab_pin.sym} 1370 30 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1370 0 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -180 0 0 {name=l169 sig_type=std_logic lab=F1}
C {lab_pin.sym} 1280 -150 0 0 {name=l170 sig_type=std_logic lab=H}
C {lab_pin.sym} 1320 -120 0 0 {name=l171 sig_type=std_logic lab=NF1}
C {lab_pin.sym} 1320 -150 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 -180 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1430 -150 0 0 {name=l174 sig_type=std_logic lab=HB}
C {lab_pin.sym} 1470 -120 0 0 {name=l175 sig_type=std_logic lab=NF1}
C {lab_pin.sym} 1470 -150 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {ipin.sym} -1800 -560 0 0 {name=p1 lab=IN}
C {opin.sym} -1800 -520 0 0 {name=p2 lab=F1}
C {opin.sym} -1800 -480 0 0 {name=p3 lab=F2}
C {ipin.sym} -1800 -440 0 0 {name=p4 lab=VR}
C {ipin.sym} -1800 -400 0 0 {name=p5 lab=VBN}
C {ipin.sym} -1800 -360 0 0 {name=p6 lab=VBH}
C {ipin.sym} -1800 -320 0 0 {name=p7 lab=VBS}
C {ipin.sym} -1800 -280 0 0 {name=p8 lab=G4TRIM3}
C {ipin.sym} -1800 -240 0 0 {name=p9 lab=G4TRIM2}
C {ipin.sym} -1800 -200 0 0 {name=p10 lab=G4TRIM1}
C {ipin.sym} -1800 -160 0 0 {name=p11 lab=G4TRIM0}
C {iopin.sym} -1800 -120 0 0 {name=p12 lab=VDD}
C {iopin.sym} -1800 -80 0 0 {name=p13 lab=VSS}
