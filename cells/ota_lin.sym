v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 -40 80 -40 100 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -42.5 97.5 -37.5 102.5 {name=VBN dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {INP} -75 -47.5 0 0 0.2 0.2 {}
T {INN} -75 32.5 0 0 0.2 0.2 {}
T {OUT} 75 -7.5 0 1 0.2 0.2 {}
T {VBN} -40 55 0 0 0.2 0.2 {hcenter=true}
T {VDD} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 55 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true vcenter=true}
T {@name} 85 -95 0 0 0.2 0.2 {}
