# Least lengths, widths and MIM sides in spuds.sizes.BOUNDS with the greatest counts of fingers,
# segments and units: every transistor a row of single fingers (tests/test_layout_bounds.py).

block = "ota1"

[finger]
nfet_01v8 = 0.42
pfet_01v8 = 0.42
pfet_01v8_lvt = 0.42

# SIGNAL PATH
[device.pair]
model = "pfet_01v8"
fingers = 64
l = 0.15

[device.tail]
model = "pfet_01v8"
fingers = 64
l = 0.15

[device.pcas]
model = "pfet_01v8_lvt"
fingers = 64
l = 0.35

[device.ncas]
model = "nfet_01v8"
fingers = 64
l = 0.15

[device.sink]
model = "nfet_01v8"
fingers = 64
l = 0.15

# CONSTANT-GM REFERENCE
[device.ref_n]
model = "nfet_01v8"
fingers = 32
l = 0.15

[device.ref_nk]
model = "nfet_01v8"
fingers = 32
l = 0.15

[device.ref_p]
model = "pfet_01v8"
fingers = 32
l = 0.15

[device.start_pull]
model = "pfet_01v8"
fingers = 4
l = 0.15

[device.start_sense]
model = "nfet_01v8"
fingers = 8
l = 0.15

[device.start_kick]
model = "nfet_01v8"
fingers = 8
l = 0.15

# REPLICA AND CASCODE BIAS
[device.rep_pair]
model = "pfet_01v8"
fingers = 32
l = 0.15

[device.rep_pcas]
model = "pfet_01v8_lvt"
fingers = 32
l = 0.35

[device.rep_sink]
model = "nfet_01v8"
fingers = 32
l = 0.15

[device.ncas_src]
model = "pfet_01v8"
fingers = 32
l = 0.15

[device.sink_bias]
model = "nfet_01v8"
fingers = 32
l = 0.15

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
l = 0.55
segments = 16

[resistor.ref_nd]
model = "res_generic_nd"
w = 0.42
l = 2.1
segments = 16

[resistor.shift_tail]
model = "res_xhigh_po"
w = 0.35
l = 0.55
segments = 16

[resistor.shift_pair]
model = "res_xhigh_po"
w = 0.35
l = 0.55
segments = 16

[resistor.shift_ncas]
model = "res_xhigh_po"
w = 0.35
l = 0.55
segments = 16

# CMFB CAPACITORS
[capacitor.cc]
model = "cap_mim_m3_1"
w = 2.0
l = 2.0
units = 8

[capacitor.cr]
model = "cap_mim_m3_1"
w = 2.0
l = 2.0
units = 8

[bench]
vcm = 0.66
