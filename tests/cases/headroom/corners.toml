[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.32
temp = -40

[[corner]]
name = "slow_typical"
process = "ss"
vdd = 1.2
temp = 27
