[[corner]]
name = "ss_hot_lv"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "low"
