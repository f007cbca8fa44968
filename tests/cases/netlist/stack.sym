v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 -80 0 -60 0 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=D dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {D} 0 -55 0 0 0.2 0.2 {hcenter=true}
T {G} -55 -7.5 0 0 0.2 0.2 {}
T {VSS} 0 35 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
