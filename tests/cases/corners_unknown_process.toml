[[corner]]
name = "zz_hot"
process = "zz"
vdd = 1.71
temp = 125
