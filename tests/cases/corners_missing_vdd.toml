[[corner]]
name = "ss_hot_lv"
process = "ss"
temp = 125
