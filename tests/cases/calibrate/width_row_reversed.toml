kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "hyst_width"
figure = "hyst.width_norm"
min = 0.40
max = 0.33
cell = "chaos_core"
about = "trimmed normalised hysteresis width (X_U - X_L) * |gm2| / step of the F2 current; 0.3 +/-10%"
