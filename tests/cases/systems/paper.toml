[system]
a1 = -1.0
a2 = -1.35
sigma = -0.2
xl = 0.0
xu = 0.3
"h+" = 1.0
"h-" = 0.0
