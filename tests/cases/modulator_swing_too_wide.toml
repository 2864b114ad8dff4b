# Stable loop whose second state swings about 1.37 V a side, more than an output can on 1.71 V.
[loop]
a = [0.5, 2] # sensor into the first integrator, first state into the second
b = [0.5, 2] # DAC into each integrator
quantizer_bits = 1

[clock]
fs_hz = 1e6
osr = 128
nonoverlap_s = 10e-9
edge_s = 1e-9 # bench clocks

[levels]
fullscale_v = 0.6 # differential, equal to the DAC level
input_amplitude = 0.5 # of full scale (-6 dBFS), for the output ranges and the SQNR
tone_hz = 1297

# CAPACITORS
# Ci = Cs/a and the DAC capacitor is b Ci. Cs1 samples the sensor in phase 1 and the DAC level in phase 2.
[[integrator]]
cs_pf = 0.5
dac = "shared"

[[integrator]]
cs_pf = 0.25
dac = "separate"

# ESTIMATES
[estimate]
cin_pf = 0.05 # OTA input
cc_pf = 0.05 # CMFB sense capacitor, per side
cr_pf = 0.05 # CMFB refresh capacitor, per side
wiring_pf = 0.05
quantizer_pf = 0.02 # comparator input, until the comparator is designed
mim_high = 1.13 # cap_mim_m3_1 at cap high against typical, for squares of 0.5 pF to 2 pF

[rules]
settling_error_pct = 0.1
noise_rise_db = 0.1 # in-band quantization noise rise allowed from the finite gain of each integrator
range_margin_pct = 10
temperature_c = 27 # for kT/C noise

[simulation]
periods = 65536
seed = 1
