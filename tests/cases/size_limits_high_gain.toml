# dc_gain just past the intrinsic gain of the pair at 1.5 um on the tt tables of tests/test_size.py
[[spec]]
name = "dc_gain"
figure = "ac.dc_gain_db"
min = 58.5
unit = "dB"

[[spec]]
name = "ugf"
figure = "ac.ugf_mhz"
min = 4
unit = "MHz"

[[spec]]
name = "phase_margin"
figure = "ac.phase_margin_deg"
min = 60
unit = "deg"

[[spec]]
name = "settling"
figure = "settle.settling_error_pct"
max = 0.1
unit = "%"

[[spec]]
name = "supply_current"
figure = "settle.supply_current_ua"
max = 10
unit = "uA"
