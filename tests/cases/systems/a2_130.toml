[system]
a2 = -1.30
