# Written by spuds spec from design/modulator.toml. Do not edit.

[loop]
order = 2
fs_hz = 1e+06
osr = 128
nonoverlap_ns = 10.0
edge_ns = 1.0 # bench clocks
fullscale_v = 0.6 # differential, the DAC level
quantizer_gain = 8.0 # NTF poles at the origin
ntf_residual = 0.0 # 0 when they all are
band_hz = 3906.25
tone_hz = 1297.0 # coherent with the periods
amplitude_v = 0.3 # differential peak
sqnr_db = 85.2735 # behavioural run, ideal integrators
textbook_sqnr_db = 88.2045 # ideal second-order loop, quantizer step twice the DAC level
ktc_noise_uvrms = 16.1322 # in band, referred to the modulator input
snr_db = 82.3782 # against the input amplitude, kT/C noise alone

[[integrator]]
index = 1
a = 0.25
b = 0.25
cs_pf = 0.5 # per side, as every capacitor here
cdac_pf = 0.5
ci_pf = 2.0
dac = "shared"
cin_pf = 0.05 # OTA input, estimate
wiring_pf = 0.05 # estimate
beta_integration = 0.784314 # phase 2, Ci/(Ci + Cs + Cin)
