[[corner]
name = "ss_hot_lv"
