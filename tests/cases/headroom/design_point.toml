[design_point]
u_v = 0.2
f0_mhz = 1.9
c_pf = 2.0
shift = -0.25
