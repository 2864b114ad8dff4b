# design/ota1/sizes.toml with the start-up pull-up at 40 um, a draw of legal mutations that stopped
# the layout with "can't use empty string as operand of \"*\"": its two units filled two rows
# and left one empty. The kit's longest pfet_01v8 bin ends at 20.2 um, so ngspice found no model
# for it, and the pull-up's greatest length is now 20 um: load must refuse this case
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
fingers = 1
l = 40.0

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
