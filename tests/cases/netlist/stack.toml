[stack]
pair_w = 1.0
pair_l = 0.5
pair_units = 3
deg_w = 0.5
deg_l = 2.0
deg_segments = 3
