# The draw of sizes_start_pull_40.toml at the pull-up's greatest length, 20 um, with two
# fingers a side, so that again each of its two units is wider than half a row and the block
# takes two rows (tests/test_layout_bounds.py).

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
fingers = 28
l = 2.0

[device.pcas]
model = "pfet_01v8_lvt"
fingers = 32
l = 2.0

[device.ncas]
model = "nfet_01v8"
fingers = 2
l = 0.5

[device.sink]
model = "nfet_01v8"
fingers = 4
l = 2.0

# CONSTANT-GM REFERENCE
[device.ref_n]
model = "nfet_01v8"
fingers = 2
l = 2.0

[device.ref_nk]
model = "nfet_01v8"
fingers = 8
l = 2.0

[device.ref_p]
model = "pfet_01v8"
fingers = 4
l = 2.0

[device.start_pull]
model = "pfet_01v8"
fingers = 2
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
[switch]
nfet_model = "nfet_01v8_lvt"
nfet_w = 0.42
nfet_l = 0.15
pfet_model = "pfet_01v8_lvt"
pfet_w = 0.42
pfet_l = 0.35

# RESISTORS, SEGMENTS IN SERIES
[resistor.ref_po]
model = "res_xhigh_po"
w = 0.35
l = 5.3
segments = 1

[resistor.ref_nd]
model = "res_generic_nd"
w = 0.42
l = 27.0
segments = 8

[resistor.shift_tail]
model = "res_xhigh_po"
w = 0.35
l = 15.0
segments = 6

[resistor.shift_pair]
model = "res_xhigh_po"
w = 0.35
l = 15.0
segments = 6

[resistor.shift_ncas]
model = "res_xhigh_po"
w = 0.35
l = 15.0
segments = 10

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

[bench]
vcm = 0.66
