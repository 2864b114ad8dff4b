# Written by spuds size ota1 from design/integrators.toml, the gm/ID tables in build/gmid and the fixed sizes of design/ota1/sizes.toml. Do not edit.
block = "ota1"

[finger]
nfet_01v8 = 2
pfet_01v8 = 0.5
pfet_01v8_lvt = 0.5

# SIGNAL PATH
[device.pair]
model = "pfet_01v8"
fingers = 16
l = 1.5

[device.tail]
model = "pfet_01v8"
fingers = 31
l = 2

[device.pcas]
model = "pfet_01v8_lvt"
fingers = 47
l = 2

[device.ncas]
model = "nfet_01v8"
fingers = 2
l = 0.7

[device.sink]
model = "nfet_01v8"
fingers = 9
l = 4

# CONSTANT-GM REFERENCE, FIXED
[device.ref_n]
model = "nfet_01v8"
fingers = 2
l = 2

[device.ref_nk]
model = "nfet_01v8"
fingers = 32
l = 2

[device.ref_p]
model = "pfet_01v8"
fingers = 4
l = 2

# START-UP, FIXED
[device.start_pull]
model = "pfet_01v8"
fingers = 1
l = 20

[device.start_sense]
model = "nfet_01v8"
fingers = 1
l = 1

[device.start_kick]
model = "nfet_01v8"
fingers = 1
l = 1

# REPLICA AND CASCODE BIAS
[device.rep_pair]
model = "pfet_01v8"
fingers = 2
l = 1.5

[device.rep_pcas]
model = "pfet_01v8_lvt"
fingers = 6
l = 2

[device.rep_sink]
model = "nfet_01v8"
fingers = 1
l = 2

[device.ncas_src]
model = "pfet_01v8"
fingers = 2
l = 2

[device.sink_bias]
model = "nfet_01v8"
fingers = 1
l = 4

# CMFB SWITCHES, FIXED
[switch]
nfet_model = "nfet_01v8_lvt"
nfet_w = 0.42
nfet_l = 0.15
pfet_model = "pfet_01v8_lvt"
pfet_w = 0.84
pfet_l = 0.35

# RESISTORS, SEGMENTS IN SERIES; THE REFERENCE PAIR IS FIXED
[resistor.ref_po]
model = "res_xhigh_po"
w = 0.35
l = 10.6
segments = 1

[resistor.ref_nd]
model = "res_generic_nd"
w = 0.42
l = 27
segments = 16

[resistor.shift_tail]
model = "res_xhigh_po"
w = 0.35
l = 15
segments = 5

[resistor.shift_pair]
model = "res_xhigh_po"
w = 0.35
l = 15
segments = 10

[resistor.shift_ncas]
model = "res_xhigh_po"
w = 0.35
l = 15
segments = 9

# CMFB CAPACITORS, FIXED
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
vcm = 0.625 # the middle of the output window left over every headroom corner
