# Written by tests/model_figures.py from tests/cases/refine_start.toml and tables of tt at 27 C at 0.7, 1.5, 2, 4 um. Do not edit.

[bias]
reference_ua = 0.4902420425581286
nb_v = 0.5678650547943391
pb_v = 1.0132958781775867
vbcm_v = 0.5893077288985028
vbnc_v = 0.8327243751614969
vicm_v = 0.5410167834215779
vbpc_v = 0.6636147296834837
start_ua = 0.04454497272435593
bias_current_ua = 1.7624712504806563

[side]
tail_node_v = 1.5263917881680626
dn_v = 1.2511801795348192
sn_v = 0.17869523576674
tail_ua = 3.716882375708366
pair_gm_us = 25.927832079585862
pcas_margin_mv = 532.5585941869329

[evaluation_dcm_minus_50mv]
gain_db = 73.12340454711978
ugf_mhz = 7.026568573756706
phase_margin_deg = 78.68835336659141
settling_pct = 0.00011935675653097907
supply_ua = 5.492789052498451
halved_ugf_mhz = 5.81203482420016

[evaluation_dcm_0mv]
gain_db = 74.71402627978969
ugf_mhz = 7.032982604176498
phase_margin_deg = 78.7631747282965
settling_pct = 0.00011941937407841705
supply_ua = 5.479353626189023
halved_ugf_mhz = 5.855557240495187

[evaluation_dcm_50mv]
gain_db = 75.52760928793954
ugf_mhz = 7.011349600568725
phase_margin_deg = 78.82503556308502
settling_pct = 0.0001272150530717087
supply_ua = 5.45648704485771
halved_ugf_mhz = 5.85366954076496

[headroom]
least_margin_mv = 104.00681903170447

[placement]
vcm_v = 0.805
shift_tail_segments = 4
shift_pair_segments = 8
shift_ncas_segments = 7
