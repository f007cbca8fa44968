[design_point
u_v = 0.16
