[[corner]]
name = "ss_hot_lv"
process = "ss"
vdd = 1710
temp = 125
