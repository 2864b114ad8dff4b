[[corner]]
name = "cold"
process = "ss"
vdd = 1.8
temp = -55.1
