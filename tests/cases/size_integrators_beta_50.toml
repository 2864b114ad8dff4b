# The integrator file of spuds spec with beta_integration changed to 50.0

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
beta_integration = 50.0 # phase 2, Ci/(Ci + Cs + Cin)
beta_sampling = 0.97561 # phase 1, Ci/(Ci + Cin)
load_integration_pf = 0.581373 # per side, Ci in series with Cs + Cin, CMFB and wiring
load_sampling_pf = 0.39878 # per side, the next stage's Cs on the output
load_integration_high_pf = 0.646443 # MIM capacitors at cap high
load_sampling_high_pf = 0.437918 # MIM capacitors at cap high
largest_state_v = 0.204112 # per side, behavioural run at the input amplitude
range_v = 0.225 # per side, largest state plus the margin, rounded up to 5 mV
step_v = 0.225 # differential, a times the largest input plus b times the DAC level
kick_ratio = 2.69815 # opposite jump of the output against the step, phase 2
gain_min = 122.777 # eq. 5.23 of the Ocampo dissertation, in-band noise rise as set
gain_min_db = 41.7823
gain_error = 0.0102779 # 1 - epsilon_n at gain_min
pole_error = 0.00221681 # 1 - epsilon_d at gain_min
settle_time_ns = 490.0 # half a period less the non-overlap
fu_min_mhz = 3.4023 # linear settling from the jump to the settling error
fu_min_without_kick_mhz = 2.86069 # the same from the step alone
fu_4fs_mhz = 4.0 # the rule of four times the clock
fu_target_mhz = 4.0 # the larger of fu_min and 4 fs, where the currents are taken
current_linear_ua = 9.53566 # tail current that never slews
current_slewing_ua = 2.52904 # least tail current that slews and still settles
current_continuous_ua = 0.0436029 # CL Ain c, eq. 5.9 of the Ghent thesis
ktc_noise_uvrms = 16.0935 # in band, referred to the modulator input
snr_db = 82.3991 # against the input amplitude, kT/C noise alone

[[integrator]]
index = 2
a = 0.5
b = 0.25
cs_pf = 0.25 # per side, as every capacitor here
cdac_pf = 0.125
ci_pf = 0.5
dac = "separate"
cin_pf = 0.05 # OTA input, estimate
wiring_pf = 0.05 # estimate
beta_integration = 0.540541 # phase 2, Ci/(Ci + Cs + Cin)
beta_sampling = 0.909091 # phase 1, Ci/(Ci + Cin)
load_integration_pf = 0.39973 # per side, Ci in series with Cs + Cin, CMFB and wiring
load_sampling_pf = 0.165455 # per side, the next stage's Cs on the output
load_integration_high_pf = 0.440684 # MIM capacitors at cap high
load_sampling_high_pf = 0.172435 # MIM capacitors at cap high
largest_state_v = 0.155342 # per side, behavioural run at the input amplitude
range_v = 0.175 # per side, largest state plus the margin, rounded up to 5 mV
step_v = 0.354112 # differential, a times the largest input plus b times the DAC level
kick_ratio = 0.676133 # opposite jump of the output against the step, phase 2
gain_min = 360.597 # eq. 5.23 of the Ocampo dissertation, in-band noise rise as set
gain_min_db = 51.1404
gain_error = 0.0051042 # 1 - epsilon_n at gain_min
pole_error = 0.00234517 # 1 - epsilon_d at gain_min
settle_time_ns = 490.0 # half a period less the non-overlap
fu_min_mhz = 4.46116 # linear settling from the jump to the settling error
fu_min_without_kick_mhz = 4.15081 # the same from the step alone
fu_4fs_mhz = 4.0 # the rule of four times the clock
fu_target_mhz = 4.46116 # the larger of fu_min and 4 fs, where the currents are taken
current_linear_ua = 3.59478 # tail current that never slews
current_slewing_ua = 3.59478 # least tail current that slews and still settles
current_continuous_ua = 0.0815897 # CL Ain c, eq. 5.9 of the Ghent thesis
ktc_noise_uvrms = 1.1172 # in band, referred to the modulator input
snr_db = 105.57 # against the input amplitude, kT/C noise alone
