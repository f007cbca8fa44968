* a short stand-in for an extracted netlist: three devices, two wiring resistors, a tie of a floating node, one capacitor
.subckt ota_lin INP INN OUT VBN VDD VSS
X0 OUT D1 VDD VDD sg13_lv_pmos w=10u l=2u
X1 D1 INP S1 VSS sg13_lv_nmos w=7u l=2u
X2 S1 S2 VSS rppd l=13.3u w=0.5u
R0 S1 S1__1 1.5
R1 OUT OUT__1 2.25
Rfloat0 n_floating 0 1e15
C0 OUT VSS 1.2f
.ends
