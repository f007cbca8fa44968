[system]
"h+" = 0.0
"h-" = 0.0
