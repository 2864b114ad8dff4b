[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "fs_hot_lv"
process = "fs"
vdd = 1.71
temp = 125
res = "low"
cap = "low"
params = {fclk = 1e6}
