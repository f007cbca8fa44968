v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 80 80 100 80 {}
L 4 80 60 100 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -40 120 -40 140 {}
L 4 0 120 0 140 {}
L 4 40 120 40 140 {}
L 4 80 -80 100 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 0 -140 0 -120 {}
L 4 80 120 80 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IN dir=in}
B 5 97.5 77.5 102.5 82.5 {name=F1 dir=out}
B 5 97.5 57.5 102.5 62.5 {name=F2 dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VR dir=in}
B 5 -42.5 137.5 -37.5 142.5 {name=VBN dir=in}
B 5 -2.5 137.5 2.5 142.5 {name=VBH dir=in}
B 5 37.5 137.5 42.5 142.5 {name=VBS dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=G4TRIM3 dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=G4TRIM2 dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=G4TRIM1 dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=G4TRIM0 dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 77.5 137.5 82.5 142.5 {name=VSS dir=inout}
T {IN} -75 -87.5 0 0 0.2 0.2 {}
T {F1} 75 72.5 0 1 0.2 0.2 {}
T {F2} 75 52.5 0 1 0.2 0.2 {}
T {VR} -75 -47.5 0 0 0.2 0.2 {}
T {VBN} -40 95 0 0 0.2 0.2 {hcenter=true}
T {VBH} 0 95 0 0 0.2 0.2 {hcenter=true}
T {VBS} 40 95 0 0 0.2 0.2 {hcenter=true}
T {g4trim[3]} 75 -87.5 0 1 0.2 0.2 {}
T {g4trim[2]} 75 -67.5 0 1 0.2 0.2 {}
T {g4trim[1]} 75 -47.5 0 1 0.2 0.2 {}
T {g4trim[0]} 75 -27.5 0 1 0.2 0.2 {}
T {VDD} 0 -115 0 0 0.2 0.2 {hcenter=true}
T {VSS} 80 95 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 20 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 85 -135 0 0 0.2 0.2 {}
