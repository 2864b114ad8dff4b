OTA1 sizing from the gm/ID tables
=================================

`spuds size ota1` (spuds/size.py, `make size`) sizes OTA1 from the first integrator of design/integrators.toml, the rows of the specification and the gm/ID tables of `spuds tables`, without running a bench. It writes build/size/ota1.toml in the form of design/ota1/sizes.toml, with a first line that names the command. It exits non-zero, names the device, corner and figure and writes nothing when a target or a headroom check fails. design/ota1/sizes.toml is not replaced by this file yet. `spuds size-check ota1` (`make size-check`) then runs the sized schematic through ac.sp and settle.sp with the project's own runner (spuds/benchrun.py) and sets every predicted figure beside the simulated one. Both read the full tables of `make tables`, so neither runs in CI. The figures below are from `spuds size ota1` and `spuds size-check ota1` at commit 3bf420f with the 45 tables of build/gmid.

Method
------

The operating point is worked out from the tables alone, node by node, in the way the circuit sets it:

- The constant-gm core keeps its sizes. Its current is the one at which the VGS of ref_n equals that of the sixteen-times-wider ref_nk plus the drop across the reference resistor, with the body effect of ref_nk, found by a bracketing root search.
- Mirrors take their current from the table at the mirror's VGS and their own VDS. The replica branches give vicm and vbpc, the NMOS cascode source gives vbcm and vbnc, each from the VSG or VGS of a diode-connected device and the drops across the shift resistors.
- In the signal path the tail node, the pair's drains (dn) and the sinks' drains (sn) are found by iterating VSG of the pair, VSG of the PMOS cascode and VGS of the NMOS cascode at the half tail current, with the output held at vcm or at either end of the range.
- The resistors are measured, because no table holds them: one small deck for each process and passive corner prints the resistance of one segment of each resistor at -40 C, 27 C and 125 C and the kit's MIM area capacitance (15 decks, about 1 s on six cores). The kit's res_generic_nd follows the transistors' process corner, so the process matters. The card view multiplies the res_xhigh_po segments by the model card's R(T)/R(25 C), as `spuds bias` does.

From that operating point the prediction takes gm of the pair, the output resistance of the two cascodes in parallel, the load of the bench at the corner's MIM capacitance plus the drain capacitances of both cascodes, and the two non-dominant poles at dn and sn, with the source junction of each cascode taken equal to its drain junction:

- DC gain: gm times the output resistance, the least of the output at vcm and the mean of both sides with the outputs at vcm plus and minus range_v. ac.sp holds the outputs about where the CMFB rests instead; the headroom check below follows that rest, and the gain here does not.
- ugf: gm over 2 pi times the phase-2 load (Ci in series with Cs and Cin, plus Cw, Cc and Cr).
- Phase margin: 90 deg less the phase of both poles at ugf, the worse of the phase-2 and phase-1 loads.
- Settling error: the output starts 1 + k steps from its final value, slews at I_tail over the load while further than the slew rate times tau, then settles with tau = 1/(2 pi beta ugf) (Integrator rules, section Unity-gain frequency), read at the end of the 490 ns phase.
- Supply current: the tail, both reference branches, both replica branches, the NMOS cascode source and the start-up pull-up. No table reaches the pull-up's 20 um, so its current is that of the 4 um device scaled by length.
- The halved pair: the same current through half the pair's fingers, at the same load.

Sizing
------

1. Lengths start at the shortest of each device's list (pair 0.5 um to 1.5 um, PMOS cascodes 1 um to 4 um, NMOS cascodes 0.5 um to 2 um, sinks 1 um to 4 um) whose gm/gds at its gm/ID, read at tt and at about the least VDS it sees at an end of the range, reaches the square root of twice the gain target. A device whose list does not reach it starts at its longest length.
2. The tail is the least number of fingers (ref_p has 4) for which ugf with the wiring margin and the settling error times its mismatch margin hold at ss_cold with dcm = -50 mV and +50 mV. The pair has gm/ID 14 at tt in a multiple of 8 fingers, and the PMOS cascodes, NMOS cascodes and sinks have gm/ID 14, 20 and 20 at tt. Every tail is tried from the least, because the pair's fingers come in steps of 8 and the speed does not rise evenly with the tail.
3. While the DC gain misses its target at one of the six corners below and dcm = -50 mV, 0 or +50 mV, the half of the load with the lower output resistance is lengthened, first its device with the lower gm/gds, and the tail is chosen again.
4. The replicas (rep_pair, rep_pcas) and sink_bias take the length of the device they copy and the fingers that give its current density. The replica sinks and the NMOS cascode source keep half the current of ref_n and ref_p.
5. Each shift resistor gets the least number of segments that gives its device (tail, pair, sink) the saturation margin at every headroom corner, and vcm is placed in the middle of what is left between the PMOS cascodes at the top and the NMOS cascodes at the bottom, rounded to 5 mV and kept inside the 0.4 V to 1.31 V window of spuds.sizes with the range about it.
6. Every device that must saturate is checked at every headroom corner, the targets at the six corners, and the file is read back through spuds.sizes.load, which refuses any size outside the bounds. Only then is it written.

Fixed: ref_n, ref_nk, ref_p and the reference resistor (ref_po, ref_nd), because the composite resistor cancels its first-order temperature coefficient at this ratio and ref_nd already has its greatest count of segments; the branch mirrors rep_sink and ncas_src; the start-up devices; the CMFB switches and capacitors; the finger widths, at which the tables were swept; the segment geometry of every resistor. All come from design/ota1/sizes.toml (`--base`). Of these, only the start-up devices, the CMFB switches and capacitors and the finger widths stay fixed in `spuds refine`, which draws the core over the whole bounds, each mirror as a ratio to the device it is paired with and the reference resistor's counts of segments, and places the level shifts and vcm of every trial as `spuds size` places them. The reference is solved from the core of the sizes at hand, and the passive decks refuse a segment geometry they did not measure.

Targets and margins
-------------------

Every target comes from a row of the specification (signoff/ota1.limits.toml), never from gain_min. Each margin is a named constant of spuds/size.py.

==============================  =====================================  ==============================================================
constant                        value                                  reason
==============================  =====================================  ==============================================================
UGF_MISMATCH                    18 % at ss_cold and tt, 10 % at        worst of 20 samples below nominal at the same corner and dcm,
                                ff_hot                                 CI run at b9ac24a (ss_cold with dcm = -50 mV); tt was not
                                                                       measured and takes the ss_cold figure
GAIN_MISMATCH_DB                8.3 dB at ss_cold and tt, 2.7 dB at    the same runs
                                ff_hot
SETTLING_MISMATCH               7.4 times nominal                      the same runs at ss_cold with dcm = -50 mV; tt and ff_hot
                                                                       were not measured and take it too
LAYOUT_WIRING_PF                65 fF a side                           the extracted wiring on each output beyond the schematic,
                                                                       about 9 % of ugf (Design review of the OTA1 plan, finding S2)
HALVED_PAIR_ROOM                5 %                                    the halved pair must read below 4 MHz with room (finding
                                                                       R6 of the same review); reported, not a check of this step
SATURATION_MARGIN               50 mV                                  least VDS - VDSAT of every device that must saturate
==============================  =====================================  ==============================================================

The crossings (ss_hot_lv, ss_hot_lv_low, fs_hot_lv) run nominal devices only in CI and take no mismatch margin. The ugf target is 4 MHz / (1 - 0.18) = 4.88 MHz at ss_cold with the wiring margin, into the bench's load at cap high (0.66 pF, against load_integration_high_pf of 0.646 pF, which keeps Cin and Cw at their typical value). The settling target is 0.1 % / 7.4 = 0.0135 %, and it is the one that sets the tail. In an evaluation of the trials at commit 3bf420f with dcm = -50 mV at ss_cold, 28 tail fingers already give 4.98 MHz of ugf with the wiring, while the settling error reads 0.038 %, and 31 fingers give 5.40 MHz and 0.0126 %.

Headroom
--------

The headroom corners are every table corner (tt, ss, ff, sf and fs at -40 C, 27 C and 125 C) at 1.71 V, 1.8 V and 1.89 V, with the resistors and capacitors at nom, high and low, in the kit and card resistor views: 270 corners. At each, with dcm = -50 mV and +50 mV, the outputs are held at both ends of the range about where the switched-capacitor loop rests (vcm plus the sink's gate level less vbcm), and every device of the stack, the reference, the replicas, the NMOS cascode source and sink_bias must keep 50 mV. The start-up devices are off or in triode in operation and are left out.

The architecture (SPUDS architecture, section OTA1 circuit) asks for the output range plus the largest step. With half the largest step (0.1125 V) added beyond each end of the range, the least margin is -54 mV (PMOS cascodes at ss, 125 C, 1.71 V, res/cap high, dcm = -50 mV, output at 0.954 V), so a telescopic stack at 1.71 V and 125 C cannot hold it. A step ends at an end of the range, which the check covers. The output leaves the range only during the jump at the start of phase 2, which settle.sp covers at every corner.

Prediction
----------

Predicted figures at dcm = 0, the bare schematic without the wiring margin. gm and ID are one side of the pair, the settling error is that of the largest step at the end of phase 2, and the halved ugf is that of the pair at half its fingers:

=============  =======  =======  =========  =========  ==========  ========  ============  =========  ===========  ================
corner         gm (uS)  ID (uA)  gain (dB)  ugf (MHz)  pole (MHz)  PM (deg)  settling (%)  tail (uA)  supply (uA)  halved ugf (MHz)
=============  =======  =======  =========  =========  ==========  ========  ============  =========  ===========  ================
tt             25.93    1.858    74.7       7.03       79.7        78.8      0.00012       3.717      5.479        5.86
ss_cold        25.66    1.480    76.3       6.13       124.7       82.3      0.0026        2.959      4.344        5.04
ff_hot         26.35    2.373    70.9       8.18       55.3        72.6      3.7e-06       4.746      7.044        6.84
ss_hot_lv      22.86    2.105    65.6       5.46       63.1        80.2      0.0025        4.210      6.194        4.52
ss_hot_lv_low  27.57    2.696    65.2       8.55       68.3        75.6      1.2e-06       5.392      7.921        6.89
fs_hot_lv      27.18    2.542    66.5       8.43       52.3        72.0      1.8e-06       5.084      7.494        6.94
=============  =======  =======  =========  =========  ==========  ========  ============  =========  ===========  ================

Saturation margins in mV at dcm = 0, the least over the output at vcm and at both ends of the range, with the output common mode held at vcm as ac.sp holds it:

=============  =========  =========  =========  =========  =========
corner         tail (mV)  pair (mV)  pcas (mV)  ncas (mV)  sink (mV)
=============  =========  =========  =========  =========  =========
tt             153        166        308        154        104
ss_cold        146        157        393        189        105
ff_hot         153        170        208        113        92
ss_hot_lv      196        202        43         73         135
ss_hot_lv_low  161        173        66         79         114
fs_hot_lv      160        176        72         98         101
=============  =========  =========  =========  =========  =========

Over the 270 headroom corners the least margin is 52 mV (PMOS cascodes at ss, 125 C, 1.71 V, res/cap high, kit view, dcm = -50 mV, output at 0.841 V). `spuds size ota1` read the 45 tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt at tt, ss, ff, sf and fs and -40 C, 27 C and 125 C, made 731,056 table lookups and took 222 s on one core of this machine, most of it in the 270 headroom corners.

The halved pair reads 5.01 MHz at ss_cold with dcm = -50 mV on nominal devices (5.04 MHz at dcm = 0), above 4 MHz and far above the 3.80 MHz that HALVED_PAIR_ROOM asks for. The tail is set by settling with its 7.4-times margin, so ugf stands 11 % above its target with the wiring margin (5.40 MHz against 4.88 MHz) and 26 % above it without (6.13 MHz), and the halved pair of this sizing would not fail the ugf row on nominal devices. The choice between that and the settling margin is left to `spuds refine`.

Model and placement
-------------------

The operating-point solver, the evaluation of a sizing at a corner, the headroom check and the placement of the level shifts and vcm are one module, spuds/model.py, which `spuds size`, `spuds refine` and `spuds claim` all call. spuds/size.py keeps the sizing method. The model solves a batch of corners at once: for each device length it interpolates every quantity of the tables in log L once, then reads all points of a batch trilinearly in VGS, VDS and VSB, as the tables' own interpolator reads them. The reference of every corner is found by Brent's method run on all corners together, each stepped as scipy's brentq steps it, and every point of the signal path stops stepping once its own nodes settle, so a corner reads the same in a batch as on its own. tests/test_model.py holds the batch reading against the tables' interpolator at random points (within 1e-9), the root finder against brentq (equal), the model's bias, evaluation, headroom and placement of tests/cases/refine_start.toml at tt against tests/cases/model_refine_start_tt.toml (written by tests/model_figures.py), and placement 1 mV inside and 1 mV outside the window.

Placement of tests/cases/refine_start.toml at the 270 headroom corners, twice as `spuds size` places, on one core of this machine with nothing else running (the scratch timing script outside the repository, full tables of build/gmid):

=======================  =================  ===============  ==========================================
model                    placement          vcm              shift_tail, shift_pair, shift_ncas segments
=======================  =================  ===============  ==========================================
scalar, commit 224ed71   129.3 s            0.625 V          5, 10, 9
batch, commit 0590d17    1.5 s              0.625 V          5, 10, 9
=======================  =================  ===============  ==========================================

That is 86 times faster. The batch model agreed with the scalar one within 1e-13 of each figure at 12 headroom corners (bias levels, sides at three outputs, the evaluation and every saturation margin), in a comparison outside the repository at commit fe746a9. `spuds size ota1` on the same 45 tables and one core took 4 min 44 s at commit 224ed71 and 17.7 s at commit 0590d17 (wall time), and both wrote the same sizes (tail 31x2, pair 16x1.5, pcas 47x2, vcm 0.625 V) and printed the same prediction and headroom tables. The two files differ in their first line only, which names the table folder from each checkout's own top.

Second simulation
-----------------

`spuds size-check ota1` writes the netlist and bench values of build/size/ota1.toml into build/size/check, then runs ac.sp and settle.sp at the six corners and at dcm = -50 mV, 0 and +50 mV, each in its own folder with one ngspice thread (36 runs, 40 s on four cores). The tolerances catch a factor of 2: gain within 3 dB, ugf within 15 %, phase margin within 5 deg, settling error within 50 % of the simulated figure and supply current within 10 %. A run that fails or prints no figure is a miss with its reason.

Each cell gives predicted / simulated (error), the error as a difference for gain and phase margin and relative to the simulated figure otherwise:

=============  ========  =====================  =====================  =====================  ===================================  =====================
corner         dcm (mV)  gain (dB)              ugf (MHz)              PM (deg)               settling (%)                         supply (uA)
=============  ========  =====================  =====================  =====================  ===================================  =====================
tt             -50       73.12 / 73.18 (-0.05)  7.027 / 6.944 (+1.2%)  78.69 / 78.69 (-0.00)  0.0001194 / 0.0002305 (-48.2%) miss  5.493 / 5.497 (-0.1%)
tt             +0        74.71 / 74.44 (+0.27)  7.033 / 6.968 (+0.9%)  78.76 / 78.79 (-0.03)  0.0001194 / 0.0001375 (-13.2%)       5.479 / 5.484 (-0.1%)
tt             +50       75.53 / 75.07 (+0.46)  7.011 / 6.957 (+0.8%)  78.83 / 78.85 (-0.03)  0.0001272 / 9.218e-05 (+38.0%)       5.456 / 5.462 (-0.1%)
ss_cold        -50       74.54 / 74.28 (+0.25)  6.128 / 6.192 (-1.0%)  82.22 / 82.29 (-0.07)  0.00253 / 0.002329 (+8.6%)           4.356 / 4.438 (-1.8%)
ss_cold        +0        76.28 / 75.94 (+0.34)  6.13 / 6.216 (-1.4%)   82.32 / 82.46 (-0.14)  0.002572 / 0.002105 (+22.2%)         4.344 / 4.423 (-1.8%)
ss_cold        +50       77.1 / 76.69 (+0.41)   6.106 / 6.201 (-1.5%)  82.38 / 82.55 (-0.17)  0.002769 / 0.002149 (+28.9%)         4.322 / 4.399 (-1.7%)
ff_hot         -50       69.32 / 68.94 (+0.38)  8.172 / 7.943 (+2.9%)  72.54 / 73.49 (-0.95)  3.743e-06 / 0.00024 (-98.4%) miss    7.058 / 7.035 (+0.3%)
ff_hot         +0        70.86 / 69.94 (+0.92)  8.18 / 7.975 (+2.6%)   72.6 / 73.52 (-0.92)   3.714e-06 / 9.608e-05 (-96.1%) miss  7.044 / 7.022 (+0.3%)
ff_hot         +50       71.73 / 70.47 (+1.25)  8.159 / 7.969 (+2.4%)  72.66 / 73.56 (-0.90)  3.935e-06 / 9.609e-05 (-95.9%) miss  7.018 / 6.999 (+0.3%)
ss_hot_lv      -50       64.33 / 63.99 (+0.34)  5.459 / 5.484 (-0.5%)  80.19 / 79.42 (+0.78)  0.002487 / 0.002862 (-13.1%)         6.206 / 6.327 (-1.9%)
ss_hot_lv      +0        65.58 / 65.65 (-0.06)  5.459 / 5.494 (-0.6%)  80.22 / 79.44 (+0.77)  0.002504 / 0.002769 (-9.6%)          6.194 / 6.314 (-1.9%)
ss_hot_lv      +50       66.47 / 66.66 (-0.19)  5.45 / 5.489 (-0.7%)   80.24 / 79.47 (+0.77)  0.002575 / 0.002769 (-7.0%)          6.177 / 6.297 (-1.9%)
ss_hot_lv_low  -50       63.45 / 63.6 (-0.15)   8.534 / 8.508 (+0.3%)  75.52 / 74.88 (+0.65)  1.274e-06 / 0.0005137 (-99.8%) miss  7.941 / 8.079 (-1.7%)
ss_hot_lv_low  +0        65.23 / 65.48 (-0.25)  8.547 / 8.544 (+0.0%)  75.56 / 74.91 (+0.65)  1.248e-06 / 0.0003734 (-99.7%) miss  7.921 / 8.063 (-1.8%)
ss_hot_lv_low  +50       66.41 / 66.54 (-0.13)  8.531 / 8.54 (-0.1%)   75.6 / 74.95 (+0.65)   1.308e-06 / 0.0003733 (-99.6%) miss  7.891 / 8.033 (-1.8%)
fs_hot_lv      -50       64.77 / 66.07 (-1.29)  8.424 / 8.126 (+3.7%)  71.92 / 72.39 (-0.47)  1.85e-06 / 0.0004286 (-99.6%) miss   7.511 / 7.456 (+0.7%)
fs_hot_lv      +0        66.49 / 67.7 (-1.21)   8.432 / 8.153 (+3.4%)  71.96 / 72.41 (-0.45)  1.834e-06 / 0.0003809 (-99.5%) miss  7.494 / 7.44 (+0.7%)
fs_hot_lv      +50       67.63 / 68.61 (-0.99)  8.412 / 8.143 (+3.3%)  72.02 / 72.45 (-0.43)  1.94e-06 / 0.0002859 (-99.3%) miss   7.466 / 7.412 (+0.7%)
=============  ========  =====================  =====================  =====================  ===================================  =====================

The predicted gain, ugf, phase margin and supply current agree with the simulation at every corner and dcm, within 1.3 dB, 3.7 %, 1 deg and 1.9 %. The settling error misses in 10 of 18 runs. At ff_hot and the hot low-supply crossings the single-pole model with slewing predicts about 1e-6 %, while settle.sp reads 1e-4 % to 5e-4 %. That floor did not move with temperature (the sized schematic at ff with res/cap low read 9.2e-5 %, 9.4e-5 % and 9.6e-5 % at -40 C, 27 C and 125 C) nor with vntol = 1e-9 V or reltol = 1e-5, so it is not the transient's tolerance, and its cause was not found. At tt with dcm = -50 mV the bench reads 2.3e-4 % against 1.2e-4 %. Where settling binds (ss_cold and ss_hot_lv) the prediction lies within 29 %. Every simulated error lies far under the 0.1 % limit. The misses are listed here and in the open items below. signoff/pending takes no row that its locked list lacks, so they are not in it.

Beside today's sizes
--------------------

Fingers x length in um of design/ota1/sizes.toml (found by stepping runs) and of build/size/ota1.toml. The CMFB switches and capacitors and the finger widths are the same in both.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 12 50

   * - device
     - model
     - today
     - spuds size
     - why
   * - pair
     - pfet_01v8
     - 8 x 1
     - 16 x 1.5
     - gm/ID 14 at tt in both. The tool starts the pair at 1.5 um, the longest of its list, because no length reaches the intrinsic gain of 72 at 0.2 V (1.5 um reaches 67), and 16 fingers carry the current at that length.
   * - tail
     - pfet_01v8
     - 32 x 2
     - 31 x 2
     - The tail is set by the settling target with its 7.4-times margin at ss_cold (3.72 uA against 3.82 uA at tt).
   * - pcas
     - pfet_01v8_lvt
     - 32 x 2
     - 47 x 2
     - gm/ID 14 at tt, read at zero VSB, where the cascode really sits at about 0.5 V of VSB, so the tool gives it more width than the stepping runs did.
   * - ncas
     - nfet_01v8
     - 4 x 1
     - 2 x 0.7
     - gm/ID 20 at the shortest length whose gm/gds reaches 72 at 0.25 V.
   * - sink
     - nfet_01v8
     - 8 x 4
     - 9 x 4
     - gm/ID 20 at tt. No length reaches 72 at 0.15 V, so the sinks start and stay at 4 um.
   * - ref_n
     - nfet_01v8
     - 2 x 2
     - 2 x 2
     - same
   * - ref_nk
     - nfet_01v8
     - 32 x 2
     - 32 x 2
     - same
   * - ref_p
     - pfet_01v8
     - 4 x 2
     - 4 x 2
     - same
   * - start_pull
     - pfet_01v8
     - 1 x 20
     - 1 x 20
     - same
   * - start_sense
     - nfet_01v8
     - 1 x 1
     - 1 x 1
     - same
   * - start_kick
     - nfet_01v8
     - 1 x 1
     - 1 x 1
     - same
   * - rep_pair
     - pfet_01v8
     - 2 x 1
     - 2 x 1.5
     - The pair's length at the pair's current density.
   * - rep_pcas
     - pfet_01v8_lvt
     - 4 x 2
     - 6 x 2
     - The cascode's current density.
   * - rep_sink
     - nfet_01v8
     - 1 x 2
     - 1 x 2
     - same
   * - ncas_src
     - pfet_01v8
     - 2 x 2
     - 2 x 2
     - same
   * - sink_bias
     - nfet_01v8
     - 1 x 4
     - 1 x 4
     - same: the sinks' length, so that cmc rests at vbcm when the outputs sit at vcm
   * - ref_po
     - res_xhigh_po
     - 1 segments
     - 1 segments
     - same
   * - ref_nd
     - res_generic_nd
     - 16 segments
     - 16 segments
     - same
   * - shift_tail
     - res_xhigh_po
     - 5 segments
     - 5 segments
     - same
   * - shift_pair
     - res_xhigh_po
     - 7 segments
     - 10 segments
     - the least count that gives its device 50 mV at every headroom corner
   * - shift_ncas
     - res_xhigh_po
     - 10 segments
     - 9 segments
     - the least count that gives its device 50 mV at every headroom corner
   * - vcm
     - 
     - 0.66 V
     - 0.625 V
     - the middle of the window left at every headroom corner

The tool's sizing draws 5.48 uA at tt against 5.59 uA for today's (OTA1 operating point), with a wider pair and wider PMOS cascodes. vcm moves from 0.66 V to 0.625 V: with 50 mV of margin at every headroom corner, the PMOS cascodes at ss, 125 C and 1.71 V leave the top of the window below 0.63 V, and the window of spuds.sizes (0.4 V plus the 0.225 V range) sets its bottom at 0.625 V. Today's sizing keeps 38 mV at its least (tail, fs_hot_lv, card view) with the outputs at their common mode alone (OTA1 operating point, `spuds bias ota1` in CI), so it would not pass this check.

Open items
----------

- design/ota1/sizes.toml is still the sizing of the stepping runs. The tool's sizing has run on the schematic only, with nominal devices, and neither its layout nor its mismatch samples have been run.
- The margins for mismatch are those measured on today's sizing. Whether they cover the tool's sizing is shown only by its own sampled runs, which come with `spuds refine`.
- The halved pair of this sizing reads above 4 MHz on nominal devices at ss_cold, so the half_input_pair fault would depend on the samples to fail the ugf row.
- The output range plus half the largest step is not held (least margin -54 mV), as said under Headroom.
- The settling-error misses above.
