# design/ota1/sizes.toml of the crossing repair with every res_xhigh_po segment at its greatest length
# and res_generic_nd at its least. In one shared row the diffused heads sat in the middle of a row over
# 40 um tall and failed LU.2 (N-diff distance to P-tap must be under 15 um) in 14 places
# (tests/test_layout_bounds.py).

block = "ota1"

[finger]
nfet_01v8 = 2.0
pfet_01v8 = 0.5
pfet_01v8_lvt = 0.5

# SIGNAL PATH
[device.pair]
model = "pfet_01v8"
fingers = 8
l = 1.0

[device.tail]
model = "pfet_01v8"
fingers = 32
l = 2.0

[device.pcas]
model = "pfet_01v8_lvt"
fingers = 32
l = 2.0

[device.ncas]
model = "nfet_01v8"
fingers = 4
l = 1.0

[device.sink]
model = "nfet_01v8"
fingers = 8
l = 4.0

# CONSTANT-GM REFERENCE
[device.ref_n]
model = "nfet_01v8"
fingers = 2
l = 2.0

[device.ref_nk]
model = "nfet_01v8"
fingers = 32
l = 2.0

[device.ref_p]
model = "pfet_01v8"
fingers = 4
l = 2.0

[device.start_pull]
model = "pfet_01v8"
fingers = 1
l = 20.0

[device.start_sense]
model = "nfet_01v8"
fingers = 1
l = 1.0

[device.start_kick]
model = "nfet_01v8"
fingers = 1
l = 1.0

# REPLICA AND CASCODE BIAS
[device.rep_pair]
model = "pfet_01v8"
fingers = 2
l = 1.0

[device.rep_pcas]
model = "pfet_01v8_lvt"
fingers = 4
l = 2.0

[device.rep_sink]
model = "nfet_01v8"
fingers = 1
l = 2.0

[device.ncas_src]
model = "pfet_01v8"
fingers = 2
l = 2.0

[device.sink_bias]
model = "nfet_01v8"
fingers = 1
l = 2.0

# CMFB SWITCHES
# Low-threshold, because at ss -40 C a standard-threshold gate barely conducts at the output levels
[switch]
nfet_model = "nfet_01v8_lvt"
nfet_w = 0.42
nfet_l = 0.15
pfet_model = "pfet_01v8_lvt"
pfet_w = 0.84
pfet_l = 0.35

# RESISTORS, SEGMENTS IN SERIES
[resistor.ref_po]
model = "res_xhigh_po"
w = 0.35
l = 40.0
segments = 1

[resistor.ref_nd]
model = "res_generic_nd"
w = 0.42
l = 2.1
segments = 16

[resistor.shift_tail]
model = "res_xhigh_po"
w = 0.35
l = 40.0
segments = 5

[resistor.shift_pair]
model = "res_xhigh_po"
w = 0.35
l = 40.0
segments = 7

[resistor.shift_ncas]
model = "res_xhigh_po"
w = 0.35
l = 40.0
segments = 11

# CMFB CAPACITORS
[capacitor.cc]
model = "cap_mim_m3_1"
w = 4.85
l = 4.85
units = 1

[capacitor.cr]
model = "cap_mim_m3_1"
w = 4.85
l = 4.85
units = 1

# BENCH LEVELS
[bench]
vcm = 0.66 # output common mode, the middle of the range left at 1.71 V and 125 C (top) and ss_cold (bottom)
