[[corner]]
name = "ss_cold_lv"
process = "ss"
vdd = 1.49
temp = -40
