[[corner]]
name = "one"
process = "tt"
vdd = 1.2
temp = -40

[[corner]]
name = "two"
process = "tt"
vdd = 1.2
temp = 27
