[loop]
osr = 128
order = 2
[[integrator]
index = 1
