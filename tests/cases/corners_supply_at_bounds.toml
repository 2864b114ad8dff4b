[[corner]]
name = "ff_hot_hv"
process = "ff"
vdd = 2.0
temp = 125

[[corner]]
name = "ss_cold_lv"
process = "ss"
vdd = 1.5
temp = -40
