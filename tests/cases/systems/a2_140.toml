[system]
a2 = -1.40
