[design_point]
u_v = 0.16
f0_mhz = 1.9
c_pf = -2.0
shift = -0.2
