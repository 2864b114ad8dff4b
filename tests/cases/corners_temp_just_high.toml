[[corner]]
name = "hot"
process = "ff"
vdd = 1.8
temp = 150.1
