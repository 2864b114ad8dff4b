# Nominal margins for the second round of the search, in the form that spuds claim writes them.
round = 2

[margin]
dc_gain = 4.5  # dB below nominal
ugf = 1.25  # nominal over the point
phase_margin = 3  # deg below nominal
settling = 2.5  # point over nominal
supply_current = 1.08  # greatest sample over nominal
