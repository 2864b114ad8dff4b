OTA1 at the crossings
=====================

CI holds OTA1 at tt, ss_cold and ff_hot at 1.8 V. The specification's ranges are wider: -40 C to 125 C, 1.71 V to 1.89 V, the five process corners, and resistors and capacitors at either end. We therefore ran ac.sp and settle.sp once outside CI at the crossings of those ranges, on the extracted layout with the nominal devices, at dcm = -50 mV, 0 and +50 mV (dcm is the DAC common mode less the sensor's), in both resistor views. A case that missed a row was mended and became a corner of signoff/ota1.toml.

The crossings are the corners of signoff/ota1_crossings.toml, a configuration that includes signoff/ota1.toml and is never run whole. `make crossings` runs them:

- Kit view: `signoff sim signoff/ota1_crossings.toml ac settle --samples 0 --at dcm=-0.05,0,0.05`.
- Card view: `spuds card-view` reruns every deck that signoff sim saved, with benches/res_xhigh_po_card.spice included ahead of the kit's models, so that the res_xhigh_po body has the model card's tc1 and tc2, which ngspice drops from the kit's behavioural body. Each rerun must print ngspice's warning that the kit's later definition was ignored, else it fails. signoff cannot run this view itself, because its `[spice] include` comes after the kit's models, where ngspice keeps the kit's subcircuit and then fails to evaluate it.

tests/test_cardview.py reruns a deck of one res_xhigh_po_0p35 at 125 C and compares both views with the body and head resistances that the test computes from the kit's equations and the card's coefficients (within 1 %). `spuds bias ota1` reads the same corners, and the operating-point note (OTA1 operating point) gives the saturation margin of every device at each of them in both views.

Cases
-----

===============  =======  ==========  ===========  ==================================================
case             process  supply (V)  temperature  resistors and capacitors
===============  =======  ==========  ===========  ==================================================
ss_hot_lv        ss       1.71        125 C        high
ss_hot_lv_low    ss       1.71        125 C        low
fs_hot_lv        fs       1.71        125 C        low
fs_hot_lv_high   fs       1.71        125 C        high
sf_hot_lv        sf       1.71        125 C        low
sf_hot_lv_high   sf       1.71        125 C        high
ff_hot_lv        ff       1.71        125 C        low
ff_hot_lv_high   ff       1.71        125 C        high
ss_cold_lv       ss       1.71        -40 C        high
ss_cold_lv_low   ss       1.71        -40 C        low
sf_cold_lv       sf       1.71        -40 C        high
sf_cold_lv_low   sf       1.71        -40 C        low
fs_cold_lv       fs       1.71        -40 C        high
fs_cold_lv_low   fs       1.71        -40 C        low
ff_cold_hv       ff       1.89        -40 C        low
ff_hot_hv        ff       1.89        125 C        low
===============  =======  ==========  ===========  ==================================================

Every process corner meets 1.71 V at both temperature ends with both passive corners, which covers slow and cold, fast and hot at low supply, and passives against transistors. ff at 1.89 V is run at both temperature ends for the supply current. The three corners of CI are run with them for reference.

Before the repair
-----------------

Design of commit 2b89268, run on its extracted layout with `make crossings`. Each gain cell gives dcm = -50 mV, 0 and +50 mV, and the other cells the worst of the three. A star marks a value below the row's limit.

==============  =====================================  ====  ===============  =======  ================  ==================  =================
case            process, supply, temperature, R and C  view  dc_gain_db       ugf_mhz  phase_margin_deg  settling_error_pct  supply_current_ua
==============  =====================================  ====  ===============  =======  ================  ==================  =================
tt              tt, 1.8 V, 27 C, nominal               kit   69.7/72.5/73.7   5.59     76.9              0.0014              5.61
                                                       card  69.7/72.4/73.7   5.60     76.9              0.0014              5.62
ss_cold         ss, 1.8 V, -40 C, high                 kit   70.5/74.0/75.4   4.97     80.3              0.0124              4.44
                                                       card  72.2/74.8/76.0   4.73     80.4              0.0248              4.09
ff_hot          ff, 1.8 V, 125 C, low                  kit   66.2/68.6/69.8   6.26     72.9              0.0013              7.27
                                                       card  63.5/66.7/68.3   6.38     72.6              0.0024              7.77
ss_hot_lv       ss, 1.71 V, 125 C, high                kit   59.6*/62.6/64.3  4.51     78.3              0.0105              6.39
                                                       card  62.5/66.1/68.0   4.74     77.9              0.0064              7.05
ss_hot_lv_low   ss, 1.71 V, 125 C, low                 kit   58.9*/62.6/64.6  6.62     74.7              0.0017              8.16
                                                       card  60.0*/64.4/66.7  6.79     74.3              0.0023              8.82
fs_hot_lv       fs, 1.71 V, 125 C, low                 kit   59.5*/63.0/64.9  6.48     71.9              0.0031              7.73
                                                       card  60.3/64.4/66.6   6.63     71.5              0.0037              8.32
ff_hot_lv       ff, 1.71 V, 125 C, low                 kit   62.8/66.0/67.7   6.22     72.9              0.0017              7.20
                                                       card  61.5/65.4/67.4   6.33     72.6              0.0031              7.70
ff_hot_lv_high  ff, 1.71 V, 125 C, high                kit   64.1/66.7/68.1   4.23     77.0              0.0190              5.68
                                                       card  64.1/67.3/68.9   4.41     76.6              0.0126              6.18
sf_hot_lv       sf, 1.71 V, 125 C, low                 kit   62.4/65.7/67.5   6.48     75.2              0.0013              7.66
                                                       card  61.6/65.8/67.8   6.61     74.9              0.0023              8.24
sf_hot_lv_high  sf, 1.71 V, 125 C, high                kit   63.5/66.2/67.7   4.40     78.6              0.0128              6.03
                                                       card  64.1/67.5/69.2   4.60     78.3              0.0084              6.60
fs_hot_lv_high  fs, 1.71 V, 125 C, high                kit   60.2/63.1/64.8   4.40     76.3              0.0135              6.08
                                                       card  62.9/66.3/68.0   4.62     75.8              0.0085              6.66
ss_cold_lv      ss, 1.71 V, -40 C, high                kit   69.7/73.6/75.1   4.92     80.2              0.0146              4.39
                                                       card  71.4/74.4/75.7   4.69     80.4              0.0286              4.04
ss_cold_lv_low  ss, 1.71 V, -40 C, low                 kit   67.3/72.1/74.1   7.22     77.4              0.0008              5.69
                                                       card  69.3/73.2/74.8   7.01     77.6              0.0007              5.30
sf_cold_lv      sf, 1.71 V, -40 C, high                kit   69.2/73.3/75.0   4.80     80.6              0.0220              4.14
                                                       card  71.1/74.3/75.6   4.59     80.8              0.0412              3.83
sf_cold_lv_low  sf, 1.71 V, -40 C, low                 kit   66.8/71.9/73.9   7.06     78.0              0.0009              5.35
                                                       card  69.0/73.1/74.8   6.87     78.1              0.0007              5.01
fs_cold_lv      fs, 1.71 V, -40 C, high                kit   70.4/73.7/75.1   4.82     78.0              0.0160              4.19
                                                       card  72.1/74.6/75.8   4.60     78.3              0.0318              3.87
fs_cold_lv_low  fs, 1.71 V, -40 C, low                 kit   68.1/72.3/74.0   7.08     74.1              0.0011              5.41
                                                       card  70.1/73.4/74.8   6.87     74.5              0.0008              5.06
ff_cold_hv      ff, 1.89 V, -40 C, low                 kit   68.8/72.6/74.1   7.01     75.4              0.0008              5.17
                                                       card  70.9/73.8/75.1   6.81     75.6              0.0007              4.87
ff_hot_hv       ff, 1.89 V, 125 C, low                 kit   67.6/69.6/70.6   6.29     72.9              0.0010              7.34
                                                       card  64.4/67.3/68.7   6.42     72.6              0.0021              7.85
==============  =====================================  ====  ===============  =======  ================  ==================  =================

Three cases missed the gain row in the kit view and one of them in the card view, all at 1.71 V and 125 C with dcm = -50 mV: ss_hot_lv (59.6 dB), ss_hot_lv_low (58.9 dB, 59.96 dB in the card view) and fs_hot_lv (59.5 dB). Every other figure of every case was met.

Mechanism
~~~~~~~~~

The gain at the range ends is set by the device that the output swing squeezes: at the top end (an output at vcm + 0.225 V) the PMOS cascode, whose VSD is the level of the cascode node less the output, and at the bottom end the NMOS cascode. The cascode node sits one shift_tail and one shift_pair drop below vdd, so it loses the whole 90 mV of a low supply while the output stays with vcm. The drops are I R with I proportional to absolute temperature over the reference resistor, and in the kit view the res_xhigh_po body has no temperature coefficient, so the drops follow the reference current, which rises by 27 % from tt to ff_hot (OTA1 operating point), and take the cascode's headroom with them. In operating-point runs of the schematic with one output at the top of the range and dcm = -50 mV (scratch decks from the ac.sp runs), the PMOS cascode at the top kept 43 mV of margin at ss_hot_lv (gm/gds 12), 60 mV at ss_hot_lv_low and 75 mV at fs_hot_lv, against 294 mV at tt. The pair had only 73 mV to 104 mV at the same time, because dcm = -50 mV takes 50 mV of its VSD. In the card view the drops shrink with the card's coefficient at 125 C, the cascode keeps more and the tail less, so the same cases lose less gain there.

The tail has the headroom that the cascode lacks at 125 C in the kit view (134 mV to 180 mV at dcm = -50 mV), but in the card view at ff_hot it keeps only 49 mV at dcm = 0, so a shorter shift_tail was not an option (attempt 1 below).

The repair
~~~~~~~~~~

- vcm is 0.66 V rather than 0.70 V. The top of the output range moves 40 mV down, away from the PMOS cascodes that the low supply and the hot drops squeeze, and the bottom end moves towards the NMOS cascodes, which had 97 mV or more at 125 C.
- The NMOS cascodes are 4 fingers at L = 1 um (were 2 at 0.5 um), the same W/L with a higher gm/gds, and the sinks are 8 fingers at L = 4 um (were 4 at 2 um), the same W/L with about twice the output resistance. The output resistance of the NMOS half then adds to the gain at both range ends.
- shift_ncas has 11 segments (was 12), which hands one segment's drop from the sinks to the NMOS cascodes for the lower range.

Topology, bias scheme and the PMOS side are unchanged. The benches of the repair held the outputs' mean at vcm. The CMFB rests where the outputs' mean less cmc equals vcm less vbcm, so xsinkb has since taken the sinks' length and shift_ncas 10 segments, and the outputs rest at vcm (design review, row X5).

Attempts
~~~~~~~~

Each attempt was built and extracted and run with `signoff sim signoff/ota1_crossings.toml ac --samples 0 --at dcm=-0.05,0,0.05` and `spuds card-view` at the hot cases or at every case. The figures are the least gain of the kit and the card view over those cases.

#. shift_tail 4 segments: 63.7 dB and 62.5 dB, but the tail, which keeps 38 mV at fs_hot_lv in the card view at dcm = 0, would lose the drop of one segment, 55 mV to 70 mV at 125 C, and leave saturation at nominal levels. Rejected for the tail.
#. shift_pair 6 segments: 58.0 dB and 57.4 dB. The pair's VSD at dcm = -50 mV matters as much as the cascode's.
#. PMOS cascodes of 64 fingers: 60.4 dB and 63.8 dB, with the ugf at ss_cold down from 5.06 MHz to 4.77 MHz at dcm = 0 and the phase margin at ff_hot from 73.0 deg to 69.7 deg. In weak inversion the wider cascode adds capacitance at the cascode node without gm. Rejected.
#. vcm 0.67 V: 60.9 dB and 60.9 dB. With shift_ncas 11 segments: 61.0 dB and 60.5 dB.
#. vcm 0.67 V, shift_ncas 11 segments, NMOS cascodes 4 fingers at 1 um: 61.0 dB and 61.2 dB, ugf unchanged.
#. The fifth with sinks of 8 fingers at 4 um: 61.8 dB and 62.0 dB. With sinks of 4 fingers at 3 um: 61.4 dB and 61.3 dB. With the pair at L = 1.5 um instead: 62.8 dB and 63.5 dB, but the ugf at ss_cold fell to 4.41 MHz nominal. Rejected for the ugf.
#. The sixth with vcm 0.66 V: 62.3 dB and 62.2 dB. With vcm 0.68 V: 61.2 dB and 61.7 dB, with vcm 0.65 V: 62.5 dB and 62.3 dB, and with shift_ncas 10 segments and vcm 0.67 V: 62.0 dB and 61.6 dB. The design takes vcm 0.66 V, the flat middle of this range.
#. The seventh with the replica sinks at 2 fingers of 4 um, to cut their mismatch (design review, row X4): 54.0 dB in the kit view at ss_hot_lv, because the longer mirror moves the replica current and with it every drop. Rejected.

After the repair
----------------

Design of commit dbd377e, run on its extracted layout with `make crossings`, with the benches holding the outputs where the CMFB rests.

==============  =====================================  ====  ==============  =======  ================  ==================  =================
case            process, supply, temperature, R and C  view  dc_gain_db      ugf_mhz  phase_margin_deg  settling_error_pct  supply_current_ua
==============  =====================================  ====  ==============  =======  ================  ==================  =================
tt              tt, 1.8 V, 27 C, nominal               kit   71.0/74.1/75.4  5.56     77.0              0.0020              5.61
                                                       card  71.0/74.0/75.4  5.56     77.0              0.0020              5.62
ss_cold         ss, 1.8 V, -40 C, high                 kit   71.5/75.3/76.9  4.94     80.3              0.0131              4.45
                                                       card  73.3/76.2/77.5  4.71     80.5              0.0259              4.09
ff_hot          ff, 1.8 V, 125 C, low                  kit   67.7/70.1/71.3  6.22     73.1              0.0015              7.27
                                                       card  65.0/68.6/70.3  6.34     72.7              0.0025              7.77
ss_hot_lv       ss, 1.71 V, 125 C, high                kit   63.3/65.7/67.1  4.48     78.4              0.0110              6.39
                                                       card  64.8/68.2/69.9  4.72     78.0              0.0066              7.05
ss_hot_lv_low   ss, 1.71 V, 125 C, low                 kit   62.2/65.4/67.0  6.58     74.8              0.0015              8.16
                                                       card  62.2/66.4/68.6  6.75     74.5              0.0021              8.82
fs_hot_lv       fs, 1.71 V, 125 C, low                 kit   63.0/66.1/67.8  6.43     72.1              0.0019              7.73
                                                       card  62.8/66.9/68.9  6.59     71.7              0.0028              8.32
ff_hot_lv       ff, 1.71 V, 125 C, low                 kit   65.3/68.3/69.9  6.18     73.1              0.0018              7.20
                                                       card  63.6/67.6/69.6  6.29     72.7              0.0028              7.70
ff_hot_lv_high  ff, 1.71 V, 125 C, high                kit   66.9/69.3/70.6  4.21     77.1              0.0202              5.68
                                                       card  66.1/69.4/71.0  4.38     76.7              0.0132              6.18
sf_hot_lv       sf, 1.71 V, 125 C, low                 kit   64.8/67.8/69.3  6.43     75.3              0.0015              7.66
                                                       card  63.3/67.5/69.6  6.57     75.1              0.0022              8.24
sf_hot_lv_high  sf, 1.71 V, 125 C, high                kit   66.2/68.5/69.8  4.38     78.7              0.0141              6.03
                                                       card  65.8/69.3/70.9  4.58     78.4              0.0089              6.60
fs_hot_lv_high  fs, 1.71 V, 125 C, high                kit   64.1/66.6/68.0  4.38     76.4              0.0128              6.08
                                                       card  65.3/68.6/70.3  4.59     75.9              0.0081              6.66
ss_cold_lv      ss, 1.71 V, -40 C, high                kit   70.7/74.9/76.7  4.90     80.3              0.0157              4.39
                                                       card  72.6/75.8/77.3  4.67     80.5              0.0305              4.04
ss_cold_lv_low  ss, 1.71 V, -40 C, low                 kit   68.2/73.5/75.7  7.18     77.5              0.0011              5.69
                                                       card  70.4/74.6/76.4  6.96     77.7              0.0010              5.31
sf_cold_lv      sf, 1.71 V, -40 C, high                kit   70.2/74.7/76.5  4.78     80.7              0.0230              4.15
                                                       card  72.1/75.6/77.1  4.57     80.8              0.0428              3.83
sf_cold_lv_low  sf, 1.71 V, -40 C, low                 kit   67.7/73.3/75.6  7.01     78.1              0.0014              5.36
                                                       card  70.0/74.5/76.3  6.82     78.2              0.0012              5.01
fs_cold_lv      fs, 1.71 V, -40 C, high                kit   71.7/75.3/76.8  4.79     78.1              0.0175              4.19
                                                       card  73.4/76.2/77.5  4.57     78.4              0.0343              3.87
fs_cold_lv_low  fs, 1.71 V, -40 C, low                 kit   69.3/73.9/75.8  7.03     74.3              0.0013              5.41
                                                       card  71.3/75.0/76.6  6.83     74.6              0.0012              5.06
ff_cold_hv      ff, 1.89 V, -40 C, low                 kit   69.9/74.2/75.9  6.97     75.5              0.0013              5.18
                                                       card  72.0/75.4/76.8  6.77     75.8              0.0012              4.87
ff_hot_hv       ff, 1.89 V, 125 C, low                 kit   68.7/70.7/71.8  6.25     73.1              0.0013              7.35
                                                       card  65.8/69.0/70.6  6.38     72.7              0.0022              7.86
==============  =====================================  ====  ==============  =======  ================  ==================  =================

Every case meets every row in both views. The least gain is 62.2 dB at ss_hot_lv_low with dcm = -50 mV in the kit view (62.24 dB) and in the card view (62.20 dB), the least ugf 4.21 MHz at ff_hot_lv_high (kit), and the worst settling 0.043 % at sf_cold_lv (card). The supply current peaks at 8.82 uA at ss_hot_lv_low in the card view, where the low resistors and the card's coefficient both raise the reference current.

Over the samples
~~~~~~~~~~~~~~~~

`signoff run signoff/ota1.toml -j 6` on commit dbd377e passed every row over the 20 samples of CI at tt, ss_cold and ff_hot (OTA1 note, section Results). The crossings run no samples in CI. Outside it, `signoff sim signoff/ota1.toml ac --corner ss_hot_lv,ss_hot_lv_low,fs_hot_lv --samples 20 --at dcm=-0.05,0,0.05` on the same commit gave 180 runs, of which 21 read under 60 dB: 17 of the 60 at dcm = -50 mV, 3 at dcm = 0 and 1 at dcm = +50 mV. Taking each sample at its least over the three dcm values, 6 of 20 samples miss at ss_hot_lv (least 55.5 dB, sample 11), 7 at ss_hot_lv_low (56.5 dB, sample 9) and 4 at fs_hot_lv (57.5 dB, sample 9), the least of each at dcm = -50 mV. The gain row therefore does not hold over mismatch across the specification's ranges, and this stays open in signoff/pending as spuds:crossing_mismatch.

Rows in CI
----------

ss_hot_lv, ss_hot_lv_low and fs_hot_lv, the cases that missed, are corners of signoff/ota1.toml. Every own row without a corner list runs there, so CI checks each of them with the nominal devices in the kit view at dcm = -50 mV, 0 and +50 mV with ac.sp and settle.sp, the start-up current at 1.71 V and 1.8 V, and the noise stretch row. The mismatch samples still run at tt, ss_cold and ff_hot only.

Not covered
-----------

- In CI the card view runs only at ss_hot_lv_low with dcm = -50 mV (tests/test_card_view_crossing.py), because signoff cannot include a model ahead of the kit's. Every other card-view figure comes from this study.
- The crossings run with the nominal devices. Only the three corners of CI run the mismatch samples in CI, and the three hot crossings of CI miss over their samples outside it (Over the samples).
- The tail keeps 38 mV at fs_hot_lv and 42 mV at ss_hot_lv_low in the card view at dcm = 0 (OTA1 operating point), so at dcm = +50 mV it sits about 10 mV into triode there, by the 50 mV that dcm takes from it. The rows hold at those points (the card-view table above), but the tail's current then follows the input common mode.
