[[corner]]
name = "typical"
process = 3
vdd = 1.2
temp = 27
