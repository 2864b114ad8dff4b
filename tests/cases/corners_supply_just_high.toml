[[corner]]
name = "ff_hot_hv"
process = "ff"
vdd = 2.01
temp = 125
