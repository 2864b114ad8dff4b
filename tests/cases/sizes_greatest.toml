# Every size at its greatest in spuds.sizes.BOUNDS (tests/test_layout_bounds.py).

block = "ota1"

[finger]
nfet_01v8 = 4.0
pfet_01v8 = 4.0
pfet_01v8_lvt = 4.0

# SIGNAL PATH
[device.pair]
model = "pfet_01v8"
fingers = 64
l = 4.0

[device.tail]
model = "pfet_01v8"
fingers = 64
l = 4.0

[device.pcas]
model = "pfet_01v8_lvt"
fingers = 64
l = 4.0

[device.ncas]
model = "nfet_01v8"
fingers = 64
l = 4.0

[device.sink]
model = "nfet_01v8"
fingers = 64
l = 4.0

# CONSTANT-GM REFERENCE
[device.ref_n]
model = "nfet_01v8"
fingers = 32
l = 4.0

[device.ref_nk]
model = "nfet_01v8"
fingers = 32
l = 4.0

[device.ref_p]
model = "pfet_01v8"
fingers = 32
l = 4.0

[device.start_pull]
model = "pfet_01v8"
fingers = 4
l = 20.0

[device.start_sense]
model = "nfet_01v8"
fingers = 8
l = 4.0

[device.start_kick]
model = "nfet_01v8"
fingers = 8
l = 4.0

# REPLICA AND CASCODE BIAS
[device.rep_pair]
model = "pfet_01v8"
fingers = 32
l = 4.0

[device.rep_pcas]
model = "pfet_01v8_lvt"
fingers = 32
l = 4.0

[device.rep_sink]
model = "nfet_01v8"
fingers = 32
l = 4.0

[device.ncas_src]
model = "pfet_01v8"
fingers = 32
l = 4.0

[device.sink_bias]
model = "nfet_01v8"
fingers = 32
l = 4.0

# CMFB SWITCHES
[switch]
nfet_model = "nfet_01v8_lvt"
nfet_w = 4.0
nfet_l = 1.0
pfet_model = "pfet_01v8_lvt"
pfet_w = 4.0
pfet_l = 1.0

# RESISTORS, SEGMENTS IN SERIES
[resistor.ref_po]
model = "res_xhigh_po"
w = 0.35
l = 40.0
segments = 16

[resistor.ref_nd]
model = "res_generic_nd"
w = 2.0
l = 40.0
segments = 16

[resistor.shift_tail]
model = "res_xhigh_po"
w = 0.35
l = 40.0
segments = 16

[resistor.shift_pair]
model = "res_xhigh_po"
w = 0.35
l = 40.0
segments = 16

[resistor.shift_ncas]
model = "res_xhigh_po"
w = 0.35
l = 40.0
segments = 16

# CMFB CAPACITORS
[capacitor.cc]
model = "cap_mim_m3_1"
w = 10.0
l = 10.0
units = 8

[capacitor.cr]
model = "cap_mim_m3_1"
w = 10.0
l = 10.0
units = 8

[bench]
vcm = 1.31
