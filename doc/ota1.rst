OTA1
====

OTA1 drives the first integrator of the second-order loop. It is a fully differential telescopic cascode with a PMOS input pair, PMOS cascodes, NMOS cascodes and NMOS sinks, a switched-capacitor CMFB, and its own bias: a constant-gm reference, a replica branch that makes the input common-mode level vicm and the PMOS cascode gate, and a resistor-shifted NMOS cascode bias. The schematic cells/ota1.spice is written by `spuds netlist ota1` from design/ota1/sizes.toml, and the layout by `make layout` from the same sizes.

Ports
-----

=========================  =========  ==========================================================================
port                       direction  meaning
=========================  =========  ==========================================================================
vdd, vss                   supply     1.8 V (1.71 V to 1.89 V) and ground
inp, inn                   input      differential inputs, the integrator's virtual ground (inp non-inverting)
outp, outn                 output     differential outputs, vcm plus and minus 0.225 V a side in use
vcm                        input      output common-mode reference, 0.66 V
vicm                       output     input common-mode level for the integrator's top-plate switches
phi1, phi1b, phi2, phi2b   input      the two non-overlapping 1 MHz phases and their complements
cmc                        test       CMFB control node, open in use, driven only by the AC and noise benches
=========================  =========  ==========================================================================

The OTA inputs rest at vicm + (Vdac,cm - Vin,cm), because Cs1 samples the sensor with its top plate at vicm and then moves its bottom plate to the DAC level. The DAC levels must therefore be centred on the sensor's common mode, and the two may differ by at most 50 mV either way. The benches take this difference as the parameter dcm and are run at both ends of it. vicm itself is not a fixed level: it follows the pair's VSG, from 0.39 V at ss_cold with 1.71 V to 0.75 V at ff_hot (OTA1 operating point, section Currents). The settling row holds with the first integrator's switches built as transmission gates of nfet_01v8_lvt (2 um by 0.15 um) and pfet_01v8_lvt (4 um by 0.35 um), as in settle.sp. With minimum nfet_01v8 and pfet_01v8 gates the first integrator fails the settling row at ss_cold.

Circuit
-------

Signal path:

- The input pair (xinp, xinn) is pfet_01v8 in moderate inversion, gm/ID 14 at tt, 8 fingers a side, so that the pair and its halved version both build as common-centroid quads. Its n-well is tied to the common source, net tail.
- The tail (xtail) mirrors the reference from xrefp1.
- The PMOS cascodes (xpcn, xpcp) are pfet_01v8_lvt. With pfet_01v8 the cascode gate sat 75 mV to 130 mV above ground at ss_cold and tt, in operating-point runs of an early draft of the schematic, which leaves no room for the device that pulls it down.
- The NMOS cascodes (xncn, xncp) and sinks (xskn, xskp) are nfet_01v8. The sink gates are the CMFB node cmc.

Bias:

- The reference is a beta multiplier in weak inversion: xrefn and the sixteen-times-wider xrefk with the resistor at the source of xrefk, mirrored by xrefp1 and xrefp2, so that I = n kT/q ln 16 / R. The resistor is one res_xhigh_po segment in series with sixteen res_generic_nd segments, whose first-order coefficients cancel on the model card (-2.47e-3/K against +1.42e-3/K). A ratio of 16 rather than 4 halves the current's sensitivity to the threshold mismatch of xrefn and xrefk and to the ratio error of xrefp1 and xrefp2 (see Mismatch at every corner).
- The start-up branch is a pull-up of two long pfet_01v8 (gate at nb) against xsus (gate at nb). While the reference is off, nb is at ground, node su rises, and xsuk drives current from pb into nb. Once the reference runs, xsus holds su low. The pull-up draws 13 nA to 102 nA in operation.
- The replica branch sets vicm and vbpc. Its current flows from vdd through the shift_tail segments to node sr, which stands in for the tail node. From sr one branch goes through xrpair, a diode-connected copy of one input device at the pair's current density, to vicm and a mirror sink. The other goes through the shift_pair segments to node pr, which stands in for the pair's drains, and through xrpcas, a diode-connected copy of the cascodes, to vbpc and a mirror sink. The tail then sees the drop across shift_tail, and the pair the drop across shift_pair, whatever the corner does to VSG.
- The drops are I R across res_xhigh_po with I proportional to kT/q over the reference resistor, so they rise with temperature as the saturation voltages of devices in moderate inversion do. We use resistor drops where the plan had a scaled tail device, because a tail replica carrying a mirrored current in series with a mirror sink leaves its own VSD undefined.
- The NMOS cascode bias takes a mirrored current through the shift_ncas segments into the diode xsinkb, so vbnc sits one resistor drop above the sink's own gate level vbcm. xsinkb is one finger of the sinks, at their length and their current per finger, so vbcm is the gate level that the sinks need with the outputs at vcm.

CMFB: Cc from each output to cmc senses the output common mode. In phase 1 each Cr is charged between vcm and vbcm, and in phase 2 it is placed across Cc. In steady state the two share one charge, so the loop rests where the outputs' mean less cmc equals vcm less vbcm, and with cmc at vbcm the outputs sit at vcm. The operating-point note puts the outputs' mean at 0.651 V to 0.670 V over its conditions on the schematic. In the transient of settle.sp on the extracted layout of commit dbd377e, nominal devices and dcm = 0, it reads 0.6595 V to 0.6615 V at the end of the last phase 2 before the first step at tt, ss_cold, ff_hot and the three crossings of CI, within 1 mV of that balance (scratch measures added to copies of the decks that `make crossings` saved). The widest gap between the two is at fs_hot_lv, 0.651 V on the schematic against 0.660 V on the extracted layout, which ac.sp's own operating points there repeat (scratch op added to copies of its decks); its cause was not traced. Every switch is a transmission gate of nfet_01v8_lvt (0.42/0.15) and pfet_01v8_lvt (0.84/0.35), and the CMFB draws no static current. The MIM bottom plates face the outputs and vcm. Standard-threshold gates of minimum size barely conduct at ss -40 C at the output levels, and their mismatch then turned the output swing into a slow common-mode error (see Mismatch at every corner).

Sizes
-----

Every transistor is built of fingers of one width for its device class: 2 um for nfet_01v8 and 0.5 um for pfet_01v8 and pfet_01v8_lvt.

===========  ============  =============  =======  ======  ==============================
device       role          model          fingers  L (um)  note
===========  ============  =============  =======  ======  ==============================
xinp, xinn   pair          pfet_01v8      8        1       moderate inversion
xtail        tail          pfet_01v8      32       2
xpcn, xpcp   pcas          pfet_01v8_lvt  32       2
xncn, xncp   ncas          nfet_01v8      4        1
xskn, xskp   sink          nfet_01v8      8        4
xrefn        ref_n         nfet_01v8      2        2       reference, weak inversion
xrefk        ref_nk        nfet_01v8      32       2       reference, K = 16
xrefp1, 2    ref_p         pfet_01v8      4        2       reference mirror
xrpair       rep_pair      pfet_01v8      2        1       replica of one input device
xrpcas       rep_pcas      pfet_01v8_lvt  4        2       replica of one cascode
xrsk1, 2     rep_sink      nfet_01v8      1        2       replica sinks
xncsrc       ncas_src      pfet_01v8      2        2       NMOS cascode bias source
xsinkb       sink_bias     nfet_01v8      1        4       vbcm, one finger of the sinks
xsup1, 2     start_pull    pfet_01v8      1        20      start-up pull-up
xsus, xsuk   start_sense   nfet_01v8      1        1       start-up sense and kick
===========  ============  =============  =======  ======  ==============================

=============  =============  =========  ==========  ========
resistor       model          segments   segment     purpose
=============  =============  =========  ==========  ========
ref_po         res_xhigh_po   1          0.35 x 10.6 reference
ref_nd         res_generic_nd 16         0.42 x 27   reference
shift_tail     res_xhigh_po   5          0.35 x 15   tail margin
shift_pair     res_xhigh_po   7          0.35 x 15   pair margin
shift_ncas     res_xhigh_po   10         0.35 x 15   NMOS cascode bias
=============  =============  =========  ==========  ========

Cc and Cr are one cap_mim_m3_1 unit of 4.85 um by 4.85 um (50 fF) per side each. The CMFB switches are one finger of nfet_01v8_lvt (0.42 um by 0.15 um) and of pfet_01v8_lvt (0.84 um by 0.35 um) each.

First sizing
------------

The first sizing was made at ss_cold with cap high, where the integration-phase load is 0.65 pF a side. The 4 MHz row then needs gm = 2 pi 4 MHz 0.65 pF = 16.3 uS a side. The settling rule needs 3.40 MHz once the output's jump at the start of phase 2 is counted, and at tt OTA1 slews through most of the largest step (Integrator rules, sections Unity-gain frequency and Comparison with a transistor-level transient). The sizes were found from ngspice operating-point, AC and settling runs at tt, ss_cold and ff_hot, stepping one size at a time, because the gm/ID tables and `spuds size` do not exist yet. The resulting operating point, with gm/ID, intrinsic gain and saturation margin of every device at every corner and at 1.71 V, is in the operating-point note, OTA1 operating point (`spuds bias ota1`).

The steps that moved the design, each from `signoff sim signoff/ota1.toml ac settle` on the extracted layout unless stated:

- With a 22-finger tail the schematic reached 4.7 MHz at ss_cold, but the extracted layout only 3.97 MHz. The junction capacitance of the drawn devices, which the schematic does not carry, and about 65 fF of wiring on each output took 15 %. The tail went to 26 fingers.
- The gain at the top of the output range fell below 60 dB at ff_hot once the DAC common mode sat 50 mV below the sensor's. One more shift_pair segment gives the pair 55 mV more VSD, and vcm moved from 0.75 V to 0.70 V, the middle of the range that is left between ff_hot (top) and ss_cold (bottom). The least gain is then 62 dB.
- Settling at ss_cold read 0.63 %. A run with a ten times smaller step settled to 0.004 %, so the loss was large-signal. Shifting only the sensor and DAC levels up by 0.1 V brought it to 0.12 %, which pointed at the integrator's switches. At ss -40 C both halves of a minimum nfet_01v8 and pfet_01v8 transmission gate barely conduct near mid-supply, where the bottom plates swing. With nfet_01v8_lvt (2/0.15) and pfet_01v8_lvt (4/0.35) switches in settle.sp the error fell to 0.077 % with the 26-finger tail.
- The tail went to 28 fingers for margin on settling (0.070 % at ss_cold, 0.085 % with the DAC common mode 50 mV low).

The pair must stay where halving it costs enough gm that the half_input_pair fault fails the ugf row. At 8 fingers of 0.5 um by 1 um and gm/ID 14 at tt (17 at ss_cold), halving the pair at the 28-finger tail lowered the extracted ugf at ss_cold from 4.78 MHz to 3.83 MHz (20 %). With 1 um fingers at the same length the pair sat near gm/ID 16 and lost only 11 % in a schematic run. The ugf margin at ss_cold is 19 %, so the fault is caught with 4 % to spare, and the fault is caught at ss_cold only: at tt the halved pair still reaches 4.34 MHz.

In the kit view the supply current is 4.51 uA at ss_cold, 5.59 uA at tt and 7.14 uA at ff_hot, and in the card view 4.15 uA, 5.60 uA and 7.61 uA (`spuds bias ota1` on the sizes after the mismatch repair). The plan's budget was 3.1 uA, 4.6 uA and 7.2 uA.

=========================  ========  ========  ========
current (kit view, uA)     ss_cold   tt        ff_hot
=========================  ========  ========  ========
tail                       3.12      3.82      4.82
reference (each branch)    0.40      0.49      0.62
replica, two branches      0.38      0.50      0.66
NMOS cascode bias          0.20      0.25      0.32
start-up pull-up           0.01      0.04      0.10
total                      4.51      5.59      7.14
=========================  ========  ========  ========

Mismatch at every corner
------------------------

The first sizing signed off with its mismatch samples at tt only. On the same extracted layout (commit 72fa952) the samples missed at the extreme corners: settling at ss_cold in 9 of 20 samples (worst 0.450 %, sample 6) and the gain at ff_hot with dcm = -50 mV in 6 of 20 (worst 50.2 dB, sample 1), while every nominal figure held. The runs below are `signoff sim signoff/ota1.toml BENCH --corner C --samples 20` on that layout, and reruns of their saved decks with inner nets written out.

Settling at ss_cold
~~~~~~~~~~~~~~~~~~~

The misses have two causes, and no device of the settled integrator leaves saturation in either. During slewing, the pair device that takes the whole tail current drops to 35 mV to 55 mV of VSD in every sample, the nominal one included, and it recovers by 300 ns into phase 2.

- The CMFB switches. The misses were one-sided: sample 7 settled to 0.020 % upwards and 0.274 % downwards, sample 6 to 0.449 % and 0.156 %. In the failing direction the output common mode overshot by 13 mV to 15 mV about 300 ns into phase 2 (5 mV in the nominal run) and decayed with 80 ns to 90 ns, and the differential error decayed with it, against 48 ns for the nominal differential settling. A high-passed common-mode current, added to a copy of the testbench for this diagnosis only, took sample 7 from 0.276 % to 0.065 % and sample 12 from 0.129 % to 0.040 %. To find the source, the decks were rerun with the mismatch of one group of devices set to zero, in a copy of the kit's transistor models whose mismatch term is multiplied by zero, so that every other device keeps its draw. For sample 7 this gave 0.273 % without the pair's mismatch, 0.243 % without the sinks', 0.276 % without the PMOS cascodes', 0.278 % without the NMOS cascodes', 0.274 % without the tail's, 0.317 % without the bias devices' and 0.276 % without the testbench switches', but 0.055 % without the CMFB switches' mismatch. The CMFB gates were minimum nfet_01v8 and pfet_01v8 (0.42/0.15), whose threshold mismatch is 13 mV to 23 mV (sigma). In phase 2 they connect each Cr to an output between 0.5 V and 0.95 V and to cmc, where at ss -40 C both halves barely conduct. The output swing then charges the two Cr through large and unequal resistances, which moves cmc and the output common mode after the slew, and the unequal halves turn part of that into a differential error. With nfet_01v8_lvt and pfet_01v8_lvt gates in the same decks, the nominal error fell from 0.070 % to 0.022 %, and of five samples four read 0.003 % to 0.033 % and one 0.178 %, at 3.54 uA of supply current (the samples draw anew with other models).
- Low tail current. Sample 6 carried 2.46 uA in the tail, 13 % below the nominal 2.82 uA. Drawing 13 % of the tail current off the tail node of the nominal deck raised its error from 0.070 % to 0.194 %, while an input offset of 6 mV either way, 10 mV on one NMOS cascode gate or 3 mV between the sink gates moved it by at most 0.018 %. Holding vbpc at its own level or 35 mV lower changed sample 6 by at most 0.015 %, so the pair's headroom was not the cause. The supply current over the samples ran from 3.71 uA to 5.55 uA, mostly from the threshold mismatch of xrefn and xrefk and the ratio error of xrefp1 and xrefp2, which a beta multiplier divides only by n kT/q ln K, and from the small mirror devices.

Gain at ff_hot
~~~~~~~~~~~~~~

The gain at vcm stayed between 63.9 dB and 67.8 dB, and the misses were at the ends of the output range. In sample 1 vbpc sat at 0.654 V against 0.849 V nominal. The replica current of that sample was high, so the I R drops of shift_tail and shift_pair were large: the tail had 0.478 V against 0.378 V nominal, and the PMOS cascode at the top of the range only 0.149 V. The drops scale with the replica current, so its spread moves the headroom between the tail and the cascodes. On the nominal devices, the least gain at the range ends is set by the pair (gm/gds of 20 with 49 mV of margin once dcm takes 50 mV) and the sinks (gm/gds of 46 with 86 mV), in a schematic run at ff_hot with dcm = -50 mV.

The mend
~~~~~~~~

- The CMFB switches are nfet_01v8_lvt (0.42/0.15) and pfet_01v8_lvt (0.84/0.35), like the integrator's.
- The reference ratio is 16 (xrefk 32 fingers), with the reference resistor doubled to keep the current, which halves the current's sensitivity to xrefn, xrefk, xrefp1 and xrefp2.
- shift_pair has seven segments (one more) and shift_ncas twelve (two more), so the pair and the sinks gain about 30 mV and 60 mV of headroom at ff_hot from the PMOS and NMOS cascodes, which had the most. shift_tail has five (one fewer), which hands about 30 mV more to the PMOS cascodes at the top of the range and takes 60 mV of the tail's.
- The tail has 32 fingers (four more), for the low-current samples.

The mend was also tried on the crossing cases that missed on the first sizing, with the nominal devices in the kit's resistor view, through a scratch configuration that adds them as corners (`signoff sim CONFIG ac --samples 0 --at dcm=-0.05,0,0.05`, and settle for ss -40 C). The crossing study with both resistor views, its repair and its rows in CI are in the crossings note (OTA1 at the crossings). Its repair moved vcm to 0.66 V and resized the NMOS cascodes, the sinks and shift_ncas. The sizes above are those of the repair, except that xsinkb has the sinks' length and shift_ncas 10 segments, so that the CMFB rests with the outputs at vcm (design review, row X5).

================================  ==========================  ==========================
case                              first sizing                after the mend
================================  ==========================  ==========================
ss, 1.71 V, 125 C, R and C high   gain 48.9 / 54.0 / 57.0 dB  gain 59.6 / 62.6 / 64.3 dB
fs, 1.71 V, 125 C, R and C low    gain 50.0 / 55.6 / 58.7 dB  gain 59.5 / 63.0 / 64.9 dB
sf, 1.71 V, 125 C, R and C low    gain 54.6 / 60.1 / 63.0 dB  gain 62.4 / 65.7 / 67.5 dB
ff, 1.71 V, 125 C, R and C low    gain 55.8 / 60.9 / 63.5 dB  gain 62.8 / 66.0 / 67.7 dB
ff, 1.71 V, 125 C, R and C high   gain 56.5 / 60.8 / 63.2 dB  gain 64.1 / 66.7 / 68.1 dB
                                  ugf 3.92 / 3.99 / 4.01 MHz  ugf 4.23 / 4.27 / 4.27 MHz
ss, 1.71 V, -40 C, R and C high   settling 0.215 / 0.186 /    settling 0.015 / 0.011 /
                                  0.182 %                     0.011 %
================================  ==========================  ==========================

Each cell gives dcm = -50 mV, 0 and +50 mV. Two cases still miss the gain row by less than 0.6 dB at dcm = -50 mV.

Attempts
~~~~~~~~

Each attempt was built and extracted, then run with `signoff sim signoff/ota1.toml ac --corner ff_hot --samples 20 --at dcm=-0.05`, `ac --corner ss_cold --samples 20` and `settle --corner ss_cold --samples 20` (settle with the own dcm rows, 63 runs). The samples of two attempts are different draws when the device count differs.

#. vcm at 0.65 V on the first sizing: gain 56.0 dB worst, 2 of 20 below 60 dB at ff_hot.
#. Sinks and NMOS cascodes at L = 1 um, reference nfets four times wider, tail 32 fingers, vcm 0.65 V: the gain fell to 57.3 dB on the nominal devices (the NMOS cascodes had 0.165 V at the bottom of the range), and settling missed in 12 of 20 samples (worst 0.546 %).
#. Reference ratio 16, reference mirror 8 fingers with a 64-finger tail: gain 59.1 dB worst, settling worst 0.917 % (sample 9, with a common-mode overshoot of 32 mV). The same with a 32-finger tail: gain 58.9 dB worst. These came before the CMFB switches were found.
#. Low-threshold CMFB switches, ratio 16, shift_tail 5, shift_pair 7, shift_ncas 12 segments: gain 65.2 dB to 67.4 dB, settling 3 of 20 over (worst 0.125 %) and 6 of 40 at the dcm ends (worst 0.167 %), every miss at a supply current of 3.57 uA to 3.74 uA.
#. The same with the reference mirror at 8 fingers and a 56-finger tail: 1 of 20 over (0.138 %).
#. The fifth with a 64-finger tail: worst 0.041 % in the 54 of 63 runs that had finished when it was stopped in favour of the smaller design below.
#. The fourth with a 32-finger tail: every sample met, worst 0.080 % and 0.094 % at the dcm ends. The tail keeps only 49 mV of margin at ff_hot in the card view. This is the design now, and its figures are under Results.
#. The sixth with shift_tail back at 6 segments for the tail's margin: settling worst 0.043 %, but the gain at ff_hot with dcm = -50 mV fell to 57.5 dB in sample 8, where the PMOS cascode kept 0.194 V at the top of the range and the tail 0.426 V.

Headroom
--------

The tail has the least saturation margin at nearly every condition of the operating-point note (OTA1 operating point, section Headroom): 102 mV at ss_cold, 104 mV at tt and 97 mV at ff_hot in the kit view, and 49 mV at ff_hot in the card view, where the resistor drops that set it shrink with the card's coefficient. At the crossings it falls to 38 mV (fs_hot_lv, card view). The pair follows with 91 mV to 158 mV, and a difference of -50 mV between the DAC and the sensor common modes takes 50 mV of it. The note holds the outputs where the CMFB rests, at 0.651 V to 0.670 V over its conditions. The PMOS cascodes have 371 mV at ff_hot with 1.71 V in the kit view, so an output at the top of the range (0.885 V) leaves them about 145 mV there, and 307 mV at ss_hot_lv, about 80 mV at the top. The crossings note gives the gain and the other rows at every crossing in both views.

Start-up
--------

The start-up branch was checked by taking xsuk out of a copy of the schematic writer (tests/faults/dead_startup.patch). On the 10 ms ramp of startup.sp the reference still started, at tt and at ss_cold, with the same supply current as the whole design. The weak-inversion beta multiplier keeps a loop gain near its ratio K as its current falls, so in ngspice leakage and gmin start it without help. No bench of ours can therefore show that the start-up branch works, and the test that tries stays in tests/test_startup.py as a listed miss.

Results
-------

These are the figures of `signoff run signoff/ota1.toml -j 6` on the extracted layout of the sizes above, the design of commit dbd377e, whose benches hold the outputs where the CMFB rests (SIGNOFF PASS), read from the values of its runs. Every binding row runs 20 mismatch samples at tt, ss_cold and ff_hot, and the own rows add the nominal devices at each corner, the crossings ss_hot_lv, ss_hot_lv_low and fs_hot_lv, and the two ends of dcm, the DAC common mode less the sensor's, nominal at every corner and over the 20 samples at ss_cold and ff_hot. Each cell gives the worst of the samples, then the nominal figure in parentheses.

==================  =========  ==============  ==============  ==============  ======================  ======================
figure              limit      tt              ss_cold         ff_hot          ss_cold, dcm -50/+50    ff_hot, dcm -50/+50
==================  =========  ==============  ==============  ==============  ======================  ======================
dc_gain_db          >= 60      72.6 (74.1)     73.2 (75.3)     67.8 (70.1)     65.8 / 75.7             65.8 / 68.5
ugf_mhz             >= 4       5.13 (5.64)     4.48 (5.03)     5.84 (6.30)     4.25 / 4.46             5.68 / 5.81
phase_margin_deg    >= 60      76.9 (77.0)     80.3 (80.4)     73.0 (73.1)     80.4 / 80.2             73.2 / 72.9
settling_error_pct  <= 0.1     0.0043 (0.0015) 0.044 (0.010)   0.0015 (0.0009) 0.079 / 0.043           0.0038 / 0.0013
supply_current_ua   <= 10      6.10 (5.59)     4.93 (4.43)     7.76 (7.24)     4.95 / 4.90             7.78 / 7.71
input_noise_uvrms   <= 5 (*)   (26.6)          (24.9)          (28.6)
==================  =========  ==============  ==============  ==============  ======================  ======================

(*) A stretch row, unmet. Flicker noise dominates, and chopping is a later step. The crossing repair took it from 36.5 uVrms to 41.7 uVrms down to about 25 uVrms to 29 uVrms, most likely through the sinks, whose gate area it made four times larger. No breakdown of the noise by device was run. At the three crossings in CI it reads 29.9 uVrms to 31.7 uVrms. The sqnr stretch row has no bench yet.

The mend of the CMFB's rest took one segment from shift_ncas and changed the device list of the extracted netlist, so these samples are other draws than those of the crossing repair. The least ugf and the worst settling lie at ss_cold with dcm = -50 mV in sample 16 (4.25 MHz, 0.079 %), and the least gain there in sample 6 (65.8 dB). The supply current over the samples spans 5.05 uA to 6.10 uA at tt, 3.90 uA to 4.93 uA at ss_cold and 6.68 uA to 7.76 uA at ff_hot. At the three crossings in CI, with the nominal devices, the least gain is 63.3 dB at ss_hot_lv, 62.2 dB at ss_hot_lv_low and 63.0 dB at fs_hot_lv, all at dcm = -50 mV. After a 10 ms supply ramp (startup.sp) the supply current is at least 4.37 uA (ss_cold at 1.71 V), and 6.37 uA to 8.20 uA at the three crossings in CI. DRC finds no violation in the KLayout deck or Magic's rules, LVS matches 82 devices and 13 ports, and extraction adds 1101 fF of wiring capacitance in all. The cell is 58.5 um by 218.7 um (12784 um2).

The half_input_pair fault is caught by the binding ugf row: 3.59 MHz at ss_cold sample 19, with 14 of its 60 values below 4 MHz. On the nominal devices the halved pair keeps 3.98 MHz at ss_cold and 3.94 MHz and 3.92 MHz at the two dcm ends, and 4.51 MHz at tt (`signoff sim signoff/ota1.toml ac --corner ss_cold,tt --samples 0 --at dcm=-0.05,0,0.05` on a copy of commit fb62eba with the fault's patch applied; 4.00 MHz, 3.96 MHz and 3.94 MHz on commit a2894df before the crossing repair). That is a loss of 21 % against a nominal margin of 26 %, so the nominal rows only just see it, and the rule of keeping the ugf margin at ss_cold 5 points below the predicted loss no longer holds for the nominal devices. The refinement step must weigh it when it is built.
