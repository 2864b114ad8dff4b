[[corner]]
name = "cold"
process = "ss"
vdd = 1.8
temp = -55

[[corner]]
name = "hot"
process = "ff"
vdd = 1.8
temp = 150
