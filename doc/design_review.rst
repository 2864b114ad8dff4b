Design review of OTA1
=====================

The plan of OTA1 went through one review round before any design work, and a second set of cases was later found by reading the plan and the specification. This table is the project's record of each finding, what was changed, and which test or run now covers it. "Not covered yet" means that no test or run of this repository exercises the case today.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 30 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The PMOS pair with its inputs at vcm = 0.9 V leaves about 5 mV across the tail, so the pair is starved (0.054 uA a side at tt, 0.0025 uA at ss_cold).
     - critical
     - OTA1 makes vicm itself from a replica of one input device under a PTAT drop, the integrator's top plates switch to vicm, ac.sp feeds back only the differential output around vicm, the PMOS cascodes get their own replica bias.
     - The ac rows at tt, ss_cold and ff_hot in CI. The tail, pair and cascode margins at every corner and at 1.71 V in doc/ota1_op.rst (`spuds bias ota1`, not a gate). A sizing test just past the headroom limit is not covered yet, because `spuds size` is not built.
   * - R2
     - With a1 = a2 = 0.5 the first integrator swings 0.41 V a side, beyond the 0.225 V that sizing checked, and the gain there falls to about 44 dB.
     - critical
     - The loop is scaled to a1 = b1 = 0.25, a2 = 0.5, b2 = 0.25. The gain row takes the least of vcm and both range ends, and settle.sp ends its steps at the range ends.
     - ac.sp's gain at vcm and at vcm plus and minus 0.225 V a side, settle.sp's steps to both range ends, in CI. `spuds spec` takes the range from the behavioural run (0.204 V a side, 0.225 V with 10 % rounded up to 5 mV), and tests/test_spec.py checks it and the rounding just past a 5 mV step. CI writes design/integrators.toml and the bench values again and compares them.
   * - R3
     - A PTAT pnp reference needs 2.0 V at ss -40 C and delivers a fraction of its current.
     - critical
     - A weak-inversion beta multiplier with a start-up branch biases OTA1. pnp_05v5 moves to the reference voltage generator.
     - settle.sp from a supply ramp at every corner and startup.sp (10 ms ramp) at every corner at 1.71 V and 1.8 V, in CI, with the crossings ss_hot_lv, ss_hot_lv_low and fs_hot_lv among the corners. settle.sp at every crossing of the specification's ranges, outside CI (OTA1 at the crossings).
   * - R4
     - ngspice drops the temperature coefficient of res_xhigh_po, so a res_xhigh_po reference would carry 2.0 times its tt current at ff_hot in silicon while simulation shows no change.
     - major
     - The reference resistor is res_xhigh_po in series with res_generic_nd, whose first-order coefficients cancel on the model card. Bias figures are computed in the kit view and in the card view.
     - `spuds bias ota1` in both views at the corners and every crossing, and a test of the card view's resistor against a hand calculation at 125 C. The crossing runs of ac.sp and settle.sp in both views, outside CI (`make crossings`, OTA1 at the crossings). The refine runs are not covered yet.
   * - R5
     - A 2 uA tail gives 3.4 MHz to 3.5 MHz at ss_cold with cap high, and the estimated settling misses.
     - major
     - gm is sized at ss_cold with cap high, the bench loads are cap_mim_m3_1 instances, and the current budget is restated.
     - The ugf and settling rows at ss_cold in CI (own corner rows). The sizing test that picks the worst corner is not covered yet.
   * - R6
     - Halving the input pair can leave the ugf above 4 MHz, so the fault survives.
     - critical
     - The pair stays in moderate inversion with a multiple of 8 fingers, and the ugf margin at ss_cold is kept below the predicted loss.
     - The fault half_input_pair in CI, caught through the samples of the binding ugf row and the dcm ends. After the crossing repair the nominal halved pair keeps 3.98 MHz at ss_cold (4.00 MHz after the mismatch repair), a loss of 21 % against a nominal margin of 26 %, so the margin rule no longer holds for the nominal devices. The halved figure in claimed.toml and the refine test are not covered yet, because `spuds refine` is not built.
   * - R7
     - Out of the loop the integrator integrates the mismatch offset, so v1 drifts out of the sized range before the step.
     - major
     - A bench switch shorts each Ci1 until the period before each step, and the deck prints v1 before each step.
     - settle.sp under 20 mismatch samples in CI.
   * - R8
     - The noise and SQNR stretch rows cannot close with the plain loop and no chopping.
     - major
     - No limit changes. SQNR counts quantization noise only. Both rows stay printed as unmet.
     - noise.sp at every corner in CI. The behavioural model of the loop is built and compared with the textbook formula (85.3 dB against 88.2 dB, tests/test_loop.py). The sqnr bench that feeds it each corner's figures is not built yet, and the comparison with pydsm is not covered.
   * - R9
     - In phase 1 the loop crosses over higher and loses about 2 deg of phase margin.
     - minor
     - The phase-margin row takes the worse of both phase loads.
     - ac.sp with both loads in CI.
   * - R10
     - The CMFB load was counted differently in the two phases, and settle.sp had no bound on its length.
     - minor
     - Cc = Cr = 0.05 pF in both phases, and settle.sp runs at most 60 periods.
     - The CI time printed by .ci/run.

Second set of cases
-------------------

These were found by reading the plan and the specification, with nothing simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Case
     - Fix
     - Covered by
   * - C1
     - The OTA inputs rest at vicm + (Vdac,cm - Vin,cm). A DAC centred on vcm and a sensor at mid-supply move them 0.15 V below vicm, where the pair leaves saturation, while benches with equal common modes all pass.
     - The port table of doc/ota1.rst states that the DAC levels are centred on the sensor's common mode and allows a difference of plus and minus 50 mV. Every bench takes the difference as the parameter dcm. One more shift_pair segment gives the pair the VSD that -50 mV takes.
     - Own rows of signoff/ota1.toml run ac.sp and settle.sp at dcm = -50 mV and +50 mV at every corner. Before the fix the gain fell to 57.5 dB at ff_hot with dcm = -50 mV (`signoff sim ... ac`, extracted). The headroom check of `spuds size` is not built yet.
   * - C2
     - A 20 us supply ramp charges the mirror nodes with about 45 nA, enough to start a reference whose start-up branch is dead, so settle.sp cannot show a dead start-up.
     - A bias start-up deck ramps the supply over 10 ms.
     - The row startup_current (startup.sp) at every corner at 1.71 V and 1.8 V in CI shows that the reference starts on a slow ramp. It cannot show a dead start-up branch: with xsuk taken out, the reference still started at tt and ss_cold (tests/test_startup.py, a listed miss), because the weak-inversion beta multiplier has no stable zero state in ngspice. Still open.
   * - C3
     - An error divided by the final value reads half of the same error divided by the step, so a factor of 2 can pass unseen.
     - settling_error_pct is 100 \|v_end - v_final\| / \|v_final - v_before\|, with v_before the v1 printed before the step.
     - settle.sp, and its test on a behavioural OTA against the single-pole formula.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Case
     - Fix
     - Covered by
   * - B1
     - At ss -40 C both halves of a minimum nfet_01v8 and pfet_01v8 transmission gate barely conduct near mid-supply, where the integrator's bottom plates swing. settle.sp read 0.63 % at ss_cold with such switches.
     - settle.sp drives the bottom and top plates through nfet_01v8_lvt and pfet_01v8_lvt gates. The integrator cell must use switches of the same kind.
     - The settling rows at ss_cold in CI. The integrator cell is not built yet.
   * - B2
     - With the DAC common mode above the sensor's, the charge Cs1 dcm that each period pumps into vicm latched vicm at the supply before the bias started, in an early settle.sp.
     - The bench's reset buffer is clamped at vdd/2.
     - settle.sp at dcm = +50 mV in CI. The power-up of the integrator cell must be checked for the same pump; it is not built yet.
   * - B3
     - The halved input pair passes the ugf row at tt (4.34 MHz), so only the corner rows can catch it.
     - The binding ugf row now runs its samples at tt, ss_cold and ff_hot, and the fault half_input_pair must fail that row itself (spec:ugf).
     - The fault in CI.
   * - B4
     - A legal start-up pull-up of 40 um stopped the layout build, because every leftover unit of a device went into the first of its rows and left another row empty. A cell that Magic saved in lambda was read at half size and shorted outn to vss, and a pair of 64 fingers made a row over 300 um wide.
     - Leftover units are spread over the rows, cells are read at their saved scale, and a wide pair is drawn as several stacked quads. spuds.sizes holds one table of bounds for every size, and a size outside it is refused by name before Magic runs.
     - tests/test_layout_bounds.py builds six sizes files at the bounds, the halved pair of the fault and the width that needed six digits in the schematic, and runs DRC and LVS on each (M11).
   * - B5
     - `spuds bias` found a false operating point, with nodes of the shift_ncas chain near -1 kV, for one sizing tried during the mismatch repair (kit view, ss -40 C, 1.71 V).
     - The card view, whose resistor bodies are plain, solves first, and its block nets seed the kit view as nodesets.
     - `spuds bias ota1` in CI and the rail check of every run, which refuses a false operating point.
   * - B6
     - The plan's fu_min (2.9 MHz) and current bounds (2.6 uA never slewing, 0.5 uA slewing, at 4 MHz) leave out the output's jump against the step when phase 2 begins. Charge shared through Ci moves the first integrator's output 2.70 steps the wrong way before the OTA answers, and settle.sp at tt shows 2.76.
     - `spuds spec` starts linear settling and slewing from 1 + k steps: fu_min 3.40 MHz, 9.54 uA never slewing and 2.53 uA slewing at 4 MHz (Integrator rules, section Slewing and the tail current).
     - tests/test_rules.py in CI compares the jump, slew rate, time constant and settling time of settle.sp at tt on the schematic with the rules, within 15 %. Other corners are not covered.
   * - B7
     - settle.sp reads v1_before at the phase-2 edge, where the opening phase-1 switches have moved v1 by about 4 % of the step, so settling_error_pct is taken against a step about 4 % short and reads about 4 % high.
     - None. The figure errs on the safe side.
     - `spuds rules ota1` measures from the held value. The bench itself is not changed.

Measured after the first pass
-----------------------------

The first pass was run again on its extracted layout (commit 72fa952) with 20 mismatch samples at ss_cold and ff_hot. The mechanisms and the attempts are in the OTA1 design note, section Mismatch at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - M1
     - Settling at ss_cold missed in 9 of 20 samples, worst 0.450 % (sample 6), then 0.275 % (sample 7). The minimum standard-threshold CMFB switches barely conduct at the output levels at ss -40 C, and their mismatch turns the output swing into a slow common-mode error that reaches the differential output. Samples with a low tail current (sample 6, 13 % low) settle slower besides.
     - Low-threshold CMFB switches, a reference ratio of 16 against the current spread, and a 32-finger tail.
     - The binding settling row over 20 samples at tt, ss_cold and ff_hot, and the own row settling_dcm_samples at both dcm ends at ss_cold and ff_hot, in CI.
   * - M2
     - The gain at ff_hot with dcm = -50 mV fell below 60 dB in 6 of 20 samples, worst 50.2 dB at a range end. The replica's I R drops scale with its current, so in high-current samples the tail takes the headroom that the PMOS cascode needs at the top of the range, and the pair and sinks sit close to triode at 125 C.
     - One more shift_pair and two more shift_ncas segments, and the current spread narrowed as in M1.
     - The binding dc_gain row over 20 samples at every corner and the own row dc_gain_dcm_samples at both dcm ends at ss_cold and ff_hot, in CI.
   * - M3
     - ac.sp stopped with "out of range for ^" in a res_xhigh_po body at ff_hot sample 8. Under mismatch a gmin step put more than about 180 V across one segment, where the kit's voltage coefficient makes the body resistance negative, and the search came to rest where only gmin held the chain.
     - ac.sp and noise.sp find the operating point by source stepping alone, with the servo ramped by the supply node and reltol at 1e-4.
     - tests/test_ac_operating_point.py runs the 20 samples at ff_hot and requires every figure and a source-stepping search in every log. The ac rows over their samples in CI. The 1.71 V runs at ss -40 C that were void on the first pass were run once outside CI, with high and with low passives, 20 samples at dcm = -50 mV, 0 and +50 mV (signoff sim with a scratch configuration that adds the two corners, commit 6fe612f). Each of the 126 logs holds a source-stepping search, no gmin stepping and all three figures.

The mend keeps the topology, the bias scheme and the pair device. The CMFB switches stay transmission gates, now of the low-threshold devices that the bench's switches already use (B1), so no review round of a changed architecture was run.

Measured at the crossings
-------------------------

ac.sp and settle.sp ran at sixteen crossings of the specification's ranges and at the three corners, nominal devices, dcm = -50 mV, 0 and +50 mV, in the kit and the card resistor views (`make crossings`). The runs, mechanisms and attempts are in the crossings note, OTA1 at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Failing case
     - Fix
     - Covered by
   * - X1
     - At 1.71 V and 125 C with dcm = -50 mV the gain missed at ss_hot_lv (59.6 dB), ss_hot_lv_low (58.9 dB, and 59.96 dB in the card view) and fs_hot_lv (59.5 dB). The cascode node hangs one shift_tail and one shift_pair drop below vdd, so the PMOS cascode at the top of the output range loses the low supply and the hot drops.
     - vcm 0.66 V, NMOS cascodes of 4 fingers at 1 um, sinks of 8 fingers at 4 um, shift_ncas 11 segments. Least gain over the crossings 62.3 dB (kit) and 62.2 dB (card).
     - The three cases are corners of signoff/ota1.toml, run by every own row at both dcm ends in CI. tests/test_card_view_crossing.py runs ss_hot_lv_low in the card view in CI. The other crossings run outside CI.
   * - X2
     - signoff cannot run the card view: its `[spice] include` comes after the kit's models, where ngspice keeps the kit's res_xhigh_po subcircuit and then fails to evaluate it.
     - `spuds card-view` reruns the decks that signoff sim saved with the card ahead of the kit's models, and fails unless ngspice reports the kit's definition as ignored.
     - tests/test_cardview.py, with a rerun of one resistor at 125 C against the resistance that the test computes from the card's coefficients. Listed in signoff/pending as a tool row.
   * - X3
     - `spuds bias ota1` found false operating points in the card view at four cold crossings (ff -40 C at 1.89 V unseeded, and ss, sf at -40 C when seeded from tt), with cmc near 1 kV and 5.9 A drawn from the supply. The servo on cmc was an unbounded linear source.
     - The servo is bounded by the rails with the same gain at its centre.
     - The rail check of every run, and `spuds bias ota1` at every crossing in CI.
   * - X4
     - Over the new draws of the repaired design, sample 16 at ss_cold with dcm = -50 mV reads 63.2 dB, 4.05 MHz and 0.097 %, because its one-finger replica sink xrsk2 carries 25 % less than nominal, the shift_pair drop shrinks with it and the pair keeps 12 mV to 31 mV.
     - None. Longer replica sinks moved the nominal drops and cost 9 dB at ss_hot_lv.
     - The binding rows and the dcm rows over the samples in CI hold, with 1.4 % of margin on the ugf and 2.7 % on settling. Not mended.
   * - X5
     - Benches held the outputs at vcm; the CMFB rested up to 35 mV above (operating-point note, 79faf46), xsinkb being shorter than the sinks.
     - xsinkb at the sinks' length, shift_ncas 10 segments.
     - ac.sp, noise.sp; tests/test_benches.py.

Survivors of the size draw
--------------------------

Two mutants of a random draw (seed 1222) passed every row of the first pass. Each was applied again to the mended sizes, built with `make netlist layout` and run with `signoff run signoff/ota1.toml --only drawn,spec` (20 samples at tt, ss_cold and ff_hot, and the own rows). Faults were not run.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Mutant
     - Result
     - Reading
   * - shift_ncas 12 to 15 segments
     - caught
     - The own row settling_dcm_samples fails with 0.109 % at ss_cold, dcm = -50 mV, sample 14. Every binding row still holds (least gain 64.5 dB at ff_hot, least ugf 4.36 MHz at ss_cold), so only the rows at the dcm ends over the samples see the NMOS cascodes lose their headroom.
   * - ncas 2 to 4 fingers
     - passes
     - A legal sizing. A wider NMOS cascode sits deeper in saturation and adds drain capacitance at the outputs, small beside the integrator's load, and source capacitance at a node whose pole lies far above the unity-gain frequency. Its worst figures (gain 64.8 dB at ff_hot and dcm = -50 mV, ugf 4.33 MHz and settling 0.098 % at ss_cold and dcm = -50 mV) are as close to the limits as those of the design in the CI run of commit 584eb95 (64.4 dB, 4.33 MHz and 0.094 %), and no row of the specification bounds the cascode's width.

Bad inputs
----------

A review of b9ac24a tried 121 bad inputs against `spuds spec`, `netlist`, `tcl`, `bias`, `rules` and `card-view`, each one fault in a copy of a good input. Seven were accepted or left a file half-written, and 22 ended in a Python traceback. Each case below has its input in tests/cases/ and its test in tests/test_bad_inputs.py. The before column was run again on b9ac24a with the same case files. `card-view` there ran with the stand-in ngspice of tests/cases/card_ngspice_ok.sh, because the saved deck of the case includes kit files that are not on this machine. An unwritable place is /sys/kernel, where even root cannot make a file.

Every command now reads and checks all its inputs and tries each output before it writes or runs anything. Outputs are written to a temporary file beside each and renamed only when every one is complete, so a refusal leaves every output as it was. Every reader refuses a key it does not know. A refusal is one line, ``spuds: FILE: FIELD: PROBLEM``, with exit status 1.

.. list-table::
   :header-rows: 1
   :widths: 24 28 48

   * - Case
     - Before (b9ac24a)
     - After
   * - `spec`, unstable loop a = b = [1, 1] (modulator_unstable.toml)
     - exit 0, ranges of 11.4 V and 280 V per side written
     - loop: a = [1.0, 1.0] and b = [1.0, 1.0] put an NTF pole at \|z\| = 1 with the quantizer gain 2, so the states run away: integrator 2 reaches 280 V per side
   * - `spec`, stable loop whose second state swings too far (modulator_swing_too_wide.toml)
     - exit 0, 1.37 V per side written
     - integrator 2: range_v: 1.37 V per side from the behavioural run of a = [0.5, 2.0] and b = [0.5, 2.0] at levels.input_amplitude = 0.5 does not fit the 0.455 V per side that an output can swing from 0.4 V to 1.31 V on the least supply of 1.71 V
   * - `netlist`, range_v = 11.385 (integrators_wide_range.toml)
     - exit 0, v1range = 11.385 in the bench values
     - integrator 1: range_v: 11.385 V per side about vcm = 0.66 V swings from -10.72 V to 12.04 V, outside the 0.4 V to 1.31 V that OTA1's outputs can reach on the least supply
   * - `netlist --values V --out` in an unwritable place
     - V overwritten, then a PermissionError traceback
     - --out: cannot be written in /sys/kernel (Permission denied), V unchanged
   * - `card-view`, kit run.log with an ngspice error and no figure (card_kit_log_error.txt)
     - exit 0, values.csv with its header alone
     - run.log: (file): the kit run stopped (Error: measure ugf_mhz failed: out of interval), so there is nothing to compare
   * - unknown key osr_typo in [clock] (modulator_unknown_key.toml)
     - ignored, exit 0
     - clock.osr_typo: is not a known key (value 64); known keys: fs_hz, osr, nonoverlap_s, edge_s
   * - unknown key w in [device.pair] (sizes_unknown_key.toml)
     - ignored, exit 0
     - device.pair.w: is not a known key (value 5.0); known keys: model, fingers, l
   * - unknown key tmp in a corner (corners_unknown_key.toml)
     - ignored
     - corner tt: tmp: is not a known key (value 150); known keys: name, process, vdd, temp, res, cap, params
   * - `spec`, osr = 4 (modulator_osr_4.toml)
     - ValueError traceback from the noise-rise solve
     - clock.osr: integrator 1 meets the noise rise even at unity gain with clock.osr = 4, so no least gain follows
   * - `spec`, tone on bin 1 or bin 255 (modulator_tone_bin_1.toml, modulator_tone_bin_255.toml)
     - ValueError traceback, "leaves no band"
     - levels.tone_hz: a tone of 15.2588 Hz (3890.99 Hz) is not an odd bin from 6 to 253 of 65536 periods (91.553 Hz to 3860.5 Hz in steps of 15.259 Hz)
   * - `spec --out` under a file, a folder, unwritable
     - FileExistsError, IsADirectoryError, PermissionError tracebacks
     - --out: cannot be written, because ... is a file; --out: is a folder, not a file; --out: cannot be written in /sys/kernel (Permission denied)
   * - `netlist` and `tcl`, ref_po = 5 in [resistor] (sizes_resistor_not_table.toml)
     - TypeError traceback
     - resistor.ref_po: must be a table, not 5
   * - `netlist` and `tcl`, --out unwritable
     - PermissionError traceback
     - --out: cannot be written in /sys/kernel (Permission denied)
   * - `bias`, corner = ["tt"] (corners_not_tables.toml)
     - AttributeError traceback
     - corner 1: must be a [[corner]] table, not 'tt'
   * - `bias`, temp = nan or -300 (corners_temp_nan.toml, corners_temp_cold.toml)
     - accepted and passed to ngspice
     - corner tt: temp must be a number, not nan; corner tt: temp must lie between -55 C and 150 C, not -300
   * - `bias --out` unwritable
     - found after all 38 runs (the review's record, not run again)
     - --out: cannot be written in /sys/kernel (Permission denied), before the first run
   * - `rules`, kick_ratio missing (rules_integrators_no_kick.toml)
     - kick_ratio: must be a number above 0, not None
     - integrator 1: kick_ratio: is missing
   * - `rules --netlist` missing
     - reached ngspice (the review's record, not run again)
     - (file): does not exist, before the first run
   * - `card-view`, binary run.log or run.sp (card_binary.bin)
     - UnicodeDecodeError traceback, an empty run folder left
     - run.log: (file): is not text (run.sp alike), no folder made
   * - `card-view`, run.sp without its title line (card_deck_no_title.sp)
     - run.sp: title: ..., no run folder named
     - ``.../ss_hot_lv_dcm_-0.05/run.sp: title: the deck does not start with a title line``
   * - `card-view`, values.csv a folder or unwritable
     - IsADirectoryError traceback after every rerun
     - values.csv: --out: is a folder, not a file, before the first rerun
   * - `card-view --out` a file
     - NotADirectoryError traceback
     - --out: is a file, not a folder

The same tests hold each limit just inside and just past: the output swing of 0.455 V per side in `spec`, the window of 0.4 V to 1.31 V about vcm in `netlist` at both ends, an NTF pole just inside and just past the unit circle, the tone's bins 5, 7, 253 and 255, and the corner temperatures of -55 C and 150 C.

A second probe, on a copy of the tree taken during the mend, tried 249 inputs, 247 of them bad, against the same commands and readers, and found 56 more that were accepted, ended in a traceback or gave a message without the file, the field or the value. Among them were an output that is one of the command's own inputs (`spec --out` on its modulator file, `tcl --out` on its sizes file), an empty `--out ""` that fell back to cells/ota1.spice and overwrote it, a `card-view --out` inside the saved runs that overwrote a kit deck, a first-order loop whose summary line crashed after the file was written, zero or fractional values in the integrator file, a repeated or mistyped transistor in the schematic, vcm of nan or 0 in the bench values, and nan or inf among the kit figures. Each is now refused in one line, except the first-order loop, which is a legal input and is now written and summed up, and each has its test in the section of tests/test_bad_inputs.py for the second probe. The command line is refused in one line too (``spuds: (command line): ...``, exit status 2).

Two finds are not mended. The integrator file bounds no load from above, so `spuds rules` takes a load of 1e308 pF (a listed miss in the tests). A key at the top of a signoff file beside the corners is not refused by `spuds bias`, because those keys are signoff's own and `signoff validate` reads them.

The sizing commands
~~~~~~~~~~~~~~~~~~~

A review of ef1d5f6 tried 182 cases against `spuds tables`, `tables-check`, `size` and `size-check` and the older commands. Of them 23 were accepted, half-handled or overwrote an input, and 5 ended in a traceback. The before column below is that review's record, not run again, and the after column is what the commands printed on the tree of commit 361c56c. Each case has its input or command line in tests/cases/sizing_commands.toml, which tests/test_bad_inputs.py runs case by case, requiring the one-line refusal, exit status 1 and every file of the case's folder unchanged.

Every command now calls one check before any run, files.check_apart, which refuses an output file or run folder that equals or lies inside an input (the table folder among them) and a run folder that holds an input. Each run folder that a command will make, and each of the files a run writes, is tried too, so a file in the place of a folder is refused instead of ending in a traceback. `spuds size` and `size-check` read and check the integrator file, then load every table they use, before the first passive deck.

The sizing reads eight fields of the first integrator as what it sizes for (cs_pf, ci_pf, cin_pf, wiring_pf, load_integration_pf, range_v, step_v, settle_time_ns) and works out beta_integration, kick_ratio, settle_time_ns, fu_min_mhz, fu_target_mhz, gain_min_db, current_linear_ua and current_slewing_ua again from them, with the settling row of the specification in place of the modulator file's settling error. A field that differs by more than 1e-4 of its value is refused. load_integration_high_pf must lie between the nominal load and the load with every MIM capacitor 1.5 times larger, fu_target_mhz must not lie above the ugf row and gain_min_db not above the dc_gain row. The other fields of the file are not read by the sizing. The integrator reader itself now bounds both feedback factors at 1 and refuses current_linear_ua below current_slewing_ua.

.. list-table::
   :header-rows: 1
   :widths: 6 26 24 44

   * - Case
     - Input
     - Before (ef1d5f6)
     - After
   * - 1
     - `size --tables T --out T/nfet_01v8-tt-27C.npz`
     - a 12 MB table replaced by the sizes text after a 228 s run, exit 0
     - T/nfet_01v8-tt-27C.npz: --out: lies inside --tables T, an input of the same command
   * - 2
     - `size --base B/ota1.toml --runs B`
     - the base sizes file overwritten by the result, exit 0
     - B: --runs: holds --base B/ota1.toml, an input of the same command that the runs in it could overwrite
   * - 3
     - `size-check --sizes O/comparison.rst --out O`
     - the sizes input overwritten by the comparison table
     - O: --out: holds --sizes O/comparison.rst, an input of the same command that the runs in it could overwrite
   * - 4
     - `tables --short --device nfet_01v8 --device nfet_01v8 --out F`
     - a good table in F replaced by one that no reader takes
     - (command line): --device: 'nfet_01v8' is given twice, F unchanged
   * - 5
     - `tables --corner tt --corner tt`
     - length axis 0.5, 0.7, 0.5, 0.7, two decks racing in one run folder
     - (command line): --corner: 'tt' is given twice
   * - 6
     - `tables --temperature 27 --temperature 27.0000001`
     - FileNotFoundError traceback
     - (command line): --temperature: 27 C and 27.0000001 C both give the table name nfet_01v8-tt-27C.npz, so one table would overwrite the other
   * - 7
     - `tables --device pfet_01v8_lvt --length 0.25 --length 0.5 --length 0.7` (with 0.25 and 0.5 alone the request was already refused for too few lengths)
     - 0.25 um dropped, exit 0
     - (command line): --length: 0.25 um is below 0.35 um, the least length of pfet_01v8_lvt
   * - 8
     - `size`, load_integration_high_pf = 1e308 (size_integrators_load_high.toml)
     - the same sizes as for the default file, exit 0
     - integrator 1: load_integration_high_pf: 1e+308 pF lies outside the 0.581373 pF to 0.83158 pF that the load at nominal capacitors and MIM capacitors 1.5 times larger give
   * - 8
     - `size`, fu_min_mhz = 1e12 (size_integrators_fu_min.toml)
     - the same sizes as for the default file, exit 0
     - integrator 1: fu_min_mhz: 1000000000000.0 disagrees with the 3.4023 that the sizing works out from beta_integration, kick_ratio, settle_time_ns and the settling row; spuds spec writes both
   * - 9
     - `size`, beta_integration = 50 (size_integrators_beta_50.toml)
     - another sizing, settling error 8.2e-307 %
     - integrator 1: beta_integration: must be at most 1, not 50.0
   * - 10
     - `size`, current_linear_ua below current_slewing_ua (size_integrators_linear_below_slewing.toml)
     - passed every input check
     - integrator 1: current_linear_ua: 2.0 uA is below current_slewing_ua = 2.52904 uA, but a tail that never slews carries at least the least current that slews
   * - 11
     - `size`, range_v = 10 (size_integrators_range_10.toml)
     - refused after 15 passive decks, neither file nor field named
     - integrator 1: range_v: 10.0 V per side does not fit the 0.455 V per side that an output can swing from 0.4 V to 1.31 V
   * - 12
     - `tables-check`, a table whose width is nan or 0
     - loaded, then ngspice failed on it
     - T/nfet_01v8-tt-27C.npz: width: must be a finite number above 0, not nan um (not 0 um alike)
   * - 12
     - `tables-check` and `size`, a table whose kit is nokit
     - used without a word
     - T/nfet_01v8-tt-27C.npz: kit: holds 'nokit', not the kit 'sky130A' that the command runs with
   * - 13
     - `tables-check --corner xx`, `--temperature nan`
     - the table file named as missing, `spuds tables` suggested
     - (command line): --corner: 'xx' is not one of tt, ss, ff, sf, fs; (command line): --temperature: nan C is outside -55 C to 150 C
   * - 14
     - `size-check` with a missing, nan, truncated or other-width table
     - tables read after 15 passive decks
     - before the first deck, for example T/nfet_01v8-tt-27C.npz: width: is 1 um, but the sizes give nfet_01v8 fingers of 2 um
   * - 15
     - `size-check --sizes design/ota1/sizes.toml`, a file spuds size did not write
     - run as a sizing without a word
     - not refused: the first printed line says what is checked, ``checking design/ota1/sizes.toml, which spuds size did not write (its first line is 'block = "ota1"'): the sizing model predicts these sizes as they stand``
   * - 
     - `tables` with OUT/runs a file, `tables-check` with OUT/nfet_01v8-0 a file, `size` and `size-check` with passives-tt-nom a file
     - FileExistsError or NotADirectoryError traceback
     - runs/passives-tt-nom: --runs: is a file, not a folder, so the run cannot be made in it (each command alike, with its own option)

A failed deck of `spuds tables` now ends the progress bar's line before the refusal is printed, and the decks not yet started are dropped, so the refusal comes without waiting for the rest of the sweep. The failed run's folder and its ngspice.log are kept on purpose and the message names both.

One weakness stays. A stand-in ngspice that never ends keeps `size-check` running, because runs are bounded by count and not by time, and no count bounds a program that never returns. The real ngspice ends every analysis by its own iteration limits.

The refinement commands
~~~~~~~~~~~~~~~~~~~~~~~

A review of 197d270 tried 127 cases against `spuds refine ota1` and `spuds claim ota1` as a new user would. Of them 105 were refused cleanly and 4 ran as they should, and 18 in 11 groups went wrong. The before column below is that review's record, not run again. The after column is what the commands printed on the tree of commit 6980f08, with the case's own folder left out of each path. Each case has its command line in tests/cases/refine_commands.toml, which tests/test_bad_inputs.py runs case by case. A refused case must give one line with exit status 1 and leave every file of its folder unchanged. In the table, B stands for `refine ota1 --workers 2 --corner tt --start start.toml --trials 1 --out R`.

A study now records what its trials were judged by (the start, integrator and limits files by their SHA-256, the margins, corners, span, sampler, seed, kit, the headroom tables and the wiring estimate), and a run goes on from a study only with the same. Its journal is read and checked before Optuna opens it, because Optuna appends to a journal it cannot read. A lock file in each study folder and in each claim folder refuses a second run while the first holds it. Ctrl-C stops either command with one line, and the ngspice runs in flight are killed, because ngspice in batch mode ignores SIGINT. At commit 6980f08 the headroom check forked workers, which were made to leave SIGINT to their parent. It runs in one process since the OTA1 model solves every corner at once. A trial that a stop left unfinished is queued again with its own sizes when the command is started again.

.. list-table::
   :header-rows: 1
   :widths: 6 26 24 44

   * - Case
     - Input
     - Before (197d270)
     - After
   * - A
     - `B --seed 4294967296` and `B --seed 99999999999999999999`
     - ValueError traceback after 9 s of ngspice runs, an empty study.log and passives/ left behind
     - (command line): --seed: must be a whole number from 0 to 4294967295, not 4294967296
   * - B
     - `claim --seed 99999999999999999999`
     - the first candidate built and checked for saturation, because only round 2 reads the seed
     - (command line): --seed: must be a whole number from 0 to 4294967295, not 99999999999999999999
   * - C
     - B on a study.log that is garbled, cut short, not a journal, or not text
     - JSONDecodeError traceback, a create-study line appended to the journal, and for the cut one a FAIL of trial 0
     - R/ota1-tpe-seed1-span1.3/study.log: line 91: is cut short ('{"op_code":6,...), so the study cannot go on from it; give another --out (and alike "is not a record of an Optuna journal", "is not an operation of an Optuna journal", "is not text")
   * - D
     - a finished study at tt, run again with `--corner ff_hot --start other.toml`
     - exit 0, and candidates.toml named the new start while its trial 0 was the old start judged at tt only
     - R/ota1-tpe-seed1-span1.3/study.log: options.start: the study's 2 trials were judged with start.toml (sha256 be1cd75a3c23), not other.toml (sha256 b41cf4942757); give another --out, or the options of the study (and alike for the corners and the integrator file)
   * - E
     - Ctrl-C during refine or claim
     - 48 lines of traceback from the pool workers
     - refine ota1: stopped by Ctrl-C in trial 0, with 0 of 2 trials finished; the same command goes on from R/ota1-tpe-seed1-span1.3, which runs trial 0 again with its sizes (exit status 130; the same line when the stop comes in the forked headroom check). For the claim: claim ota1: stopped by Ctrl-C in round 1, trial 3, at the stage ss_cold kit, 30 samples; the same command goes on from C, reading back the signoff runs that finished
   * - F
     - the same command after a Ctrl-C in trial 0
     - exit 0 with 0 feasible trials and no candidate, the start never run again
     - the start runs again as trial 1 (rerun of trial 0), then one drawn trial: 2 trials, 2 feasible, 0 failed, exit 0
   * - G
     - two runs into one study folder at once
     - one marked the other's live trial failed, the other died with "Cannot tell a FAIL trial", and candidates.toml held 0 feasible trials
     - R/ota1-tpe-seed1-span1.3: --out: is in use by process 16214 (spuds refine ota1 into R/ota1-tpe-seed1-span1.3), and a second run into it would corrupt it; wait for that run to end or give another --out
   * - H
     - `refine --out build/rel`, then claim on its candidates.toml
     - sizes paths read as build/rel/build/rel/.../sizes.toml
     - handled: every path of candidates.toml (start, folder, sizes) is given from the folder of the file and read the same way
   * - I
     - `claim --tables` naming an empty file or a folder without tables
     - the project copy built, the candidate recorded as stopped at saturation, a record and a margins.toml with empty margins written, then a stop on build/size/ota1.toml
     - empty.npz: --tables: is a file, not a folder of gm/ID tables, and T/nfet_01v8-tt--40C.npz: (file): does not exist; spuds tables writes it. A later round starts from the start of the candidates file.
   * - J
     - `claim --out design/claimrun` and `--out tests/cases`
     - the project copied into itself until its paths reached 4092 characters (1334 files, 7.1 MB in design/), and tests/cases gained round-1/
     - design/claimrun: --out: lies inside the project's own tree (design/claimrun), where the runs would be written among its sources; give a folder under build/ or outside the project (run from the project's top, and refine alike)
   * - K
     - `claim --claimed C/round-1/record.rst --out C`, and a candidate whose halved_ugf_mhz holds a string
     - both accepted
     - C/round-1/record.rst: --claimed: lies inside --out C, where the claim writes its runs and records, and candidates.toml: candidate[1].halved_ugf_mhz.-0.05: must be a ugf above 0 MHz, not '2.84 MHz'

Both commands take `--integrators`, so another coefficient set runs without overwriting design/integrators.toml. The claim writes it into each project copy and gives it to each later search. A refine that has no trial left no longer runs the nine passive decks of the headroom check, and its CPU time is never printed as -0 s. On a terminal the search draws its progress bar, and elsewhere it prints none.

Review of the sizing chain
--------------------------

One review round read the plan for tables, sizing, refinement and adoption beside the current design. Rows S2 and S4 came with the search stage of refinement, and S5 belongs to the adoption. M11 was measured on the layout of the crossing repair, M12 on the sizing commands of ef1d5f6, M14 on the refinement commands of 197d270, and M15 on a random draw of size mutations at 197d270.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Case
     - Fix
     - Covered by
   * - S1
     - ac.sp on the schematic lost its phase-1 operating point at tt with dcm = 0 and +50 mV, and every operating point at ss_cold. The supply ramp of source stepping crosses a fold where the bias reference starts (about a fifth of the supplies at tt, a third at ss_cold), and the step across it converged only by chance. After a failed ramp ngspice fell back to a transient operating point, which the 1 GH inductors keep from being a DC solution, and a failed analysis left the previous plot for the next measure.
     - ac.sp holds each output with a 1 kohm pin that fades out as the ramp ends, gives each step 400 Newton iterations, turns off the transient operating point, starts every analysis with no plot and checks the output common mode and differential level of each operating point before it takes a figure. noise.sp shares the circuit. With the bench before and after the mend, `signoff sim signoff/ota1.toml ac --samples 20 --at dcm=-0.05,0.05` on the extracted layout at tt, ss_cold and ff_hot (120 mismatch samples) moved by at most 0.0003 dB, 0.00035 % of ugf and 0.0001 deg, and `signoff sim signoff/ota1.toml noise --samples 0 --at dcm=0` read the same 26.60, 24.96 and 28.56 uVrms at tt, ss_cold and ff_hot.
     - tests/test_ac_schematic.py runs the schematic at tt and ss_cold at dcm = -50 mV, 0 and +50 mV and requires every figure, and tests/test_ac_operating_point.py still requires four completed source steppings and no gmin stepping in every ff_hot sample. `spuds size-check ota1` at commit 3bf420f ran all 18 ac runs of the sized schematic at the six corners without a failure.
   * - S3
     - The first draft of the plan took the ugf margin for mismatch from dcm = 0 (13 %), while the worst of 20 samples at ss_cold with dcm = -50 mV reads 18 % below nominal ugf, 8.3 dB below nominal gain and 7.4 times the nominal settling error.
     - spuds/size.py holds one margin per row and corner where it was measured (UGF_MISMATCH, GAIN_MISMATCH_DB, SETTLING_MISMATCH, CI run at b9ac24a), and the targets at ss_cold are 4.88 MHz of ugf with the wiring margin, 68.3 dB of gain and 0.0135 % of settling error. The OTA1 sizing note gives each constant with its reason.
     - tests/test_size.py holds each target just inside and just past at its margin. That the margins cover the spread of a new sizing is shown only by its sampled runs, which come with the refinement step. Not covered yet.
   * - S2
     - Trials run the schematic with a wiring estimate, while the match runs `signoff sim --schematic` without it. About 65 fF a side on a 0.65 pF load moves ugf by about 9 %, so claims against the bare schematic miss by construction.
     - The search stage judges trials with the estimate (spuds.refine.WIRING_PF, 140 fF a side, added by spuds/benchrun.py as a capacitor on each output) and treats those figures as a prediction of the extracted layout. The claimed trial is rerun on the bare schematic for the match, which comes with the claim stage and the adoption.
     - tests/test_benchrun.py requires the capacitor on both outputs of the estimated decks and none in the bare ones. The bare rerun and the 2 % match are not covered yet.
   * - S4
     - With the spread of the hand sizing the real pair needs at least 4.88 MHz at ss_cold with dcm = -50 mV, and the halved pair (about 20 % lower) is caught on nominal devices only below 5.0 MHz, a window of 2.5 %.
     - The search stage searches the bias core and its mirrors with the signal path, so that the claim stage can shrink the spread, and runs the halved pair (spuds.refine.halved_text, the pair's fingers halved in a copy of the sizes file) at ss_cold on nominal devices for every feasible trial. The candidates file carries its ugf at each dcm value. The preference among candidates within 2 % of the least current is the claim stage's.
     - tests/test_refine.py checks that the generator halves only the pair and refuses a count that does not halve into a quad, and the short search on ngspice requires the halved pair's figures of the feasible start. The benchmark run of the OTA1 refinement note gives the halved ugf of each candidate.
   * - M11
     - A legal size failed DRC (`signoff run --only drc,lvs` on a scratch configuration, layout of commit ef1d5f6). With the PMOS cascodes at 40 fingers the cascode block is five lines and about 36 um tall, its only taps are in its ring, and Magic finds 13 LU.3 errors. The greatest sizes failed LU.2 and LU.3 in 707 places, and the greatest lengths with odd counts in 698. A draw of 16 legal sizings (seed 1225, a scratch script outside the repository) then found a second case inside the bounds: ref_nd segments much shorter than the poly segments that share their row leave the diffused heads in the middle of a tall row. With the tap strips alone, 8 of the 16 were refused by the layout's own reach check in that row, and the first of them failed LU.2 there on the layout of ef1d5f6. Every poly segment at 40 um beside ref_nd at 2.1 um failed LU.2 in 14 places on that layout.
     - A block whose lines would leave diffusion more than 14 um from its ring gets tap strips between its lines, and ref_nd takes a line of its own when the shared resistor row would leave its heads out of reach. No bound is narrowed. The current sizes need neither, so the cell keeps its 12784 um2.
     - tests/test_layout_bounds.py runs `signoff run --only drc,lvs` on ten layouts, the four failing cases among them, and checks that the cascodes at 40 fingers get a strip and the long poly segments a second resistor line. tests/test_layout_taps.py holds the 14 um reach just inside and just past from below, from above and from both. With the layout of commit 5fafae3 the 16 sizings of that draw and 16 of a second (seed 1226), which put tap strips in 111 blocks between them, are all clean in DRC and LVS (`signoff run --only drc,lvs` on a scratch configuration, outside CI). Sizes between the cases are covered only by those draws.
   * - M12
     - Outputs of the sizing commands could replace their inputs, and inputs that the sizing cannot meet or ignores were accepted: `spuds size --out` on one of its own tables replaced it after a full run, `--runs` on the base file's folder overwrote the base, size-check overwrote its sizes input, a device given twice to `spuds tables` wrote a table that no reader takes, and load_integration_high_pf = 1e308 gave the same sizes as the default file. 23 of 182 cases were mishandled and 5 ended in a traceback.
     - One check before any run refuses an output that lies in or on an input and a run folder that holds one. Repeated devices, corners and temperatures of one table name are refused, and so is a given length below a device's least. Each field of the integrator file that the sizing reads is either what it sizes for or worked out again and compared. The tables are read before the first passive deck. The cases and their messages are in the table of the section on bad inputs.
     - tests/test_bad_inputs.py runs every case of tests/cases/sizing_commands.toml and requires the one-line refusal with every file unchanged, and holds each worked-out field just inside and just past its agreement of 1e-4.
   * - M14
     - Bad inputs of refine and claim (127 cases at 197d270): a seed above 2^32 - 1 traced back after 9 s of runs, a garbled journal traced back and was appended to, a study from another start was reused with exit 0, Ctrl-C printed 48 lines of traceback and the restart never ran the start again, two runs into one folder corrupted each other, candidates.toml paths were read relative to another folder, a claim with no tables wrote empty margins, and `claim --out design/claimrun` copied the project into itself. 18 of 127 cases went wrong in 11 groups.
     - Every case is refused before anything is written or handled as the section on the refinement commands gives it: seeds inside numpy's range, journals checked before Optuna opens them, the study's options recorded and compared, a lock file in each run folder, Ctrl-C in one line with the unfinished trials queued again, paths given from the candidates file, run folders refused among the sources, and the tables read before the first build.
     - tests/test_bad_inputs.py runs every case of tests/cases/refine_commands.toml, the Ctrl-C, restart and two-at-once cases in a process group of their own with stand-in ngspice, make and signoff, and requires one line, the exit status and every file unchanged. tests/test_refine.py requires a trial left running to run again, the options to be compared in both orders and the passive decks to run at the first check only.
   * - M15
     - A random draw of four size mutations of the hand sizing (seed 1227, `signoff run --only faults` at commit 197d270) set start_pull to L = 40 um, inside the bounds of spuds.sizes, and every run of that mutant stopped with "could not find a valid modelname". The longest pfet_01v8 bin of the kit's models ends at 20.2 um, and so do those of nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt. None of the four finds a bin at 20.2 um itself, since a bin holds its least length and not its greatest (ngspice-45 on a scratch deck, 20.199 um passes).
     - Every bound of spuds.sizes lies inside the kit's model bins, and start_pull is at most 20 um. A longer pull-up, if ever needed, is a series of devices. The bins of the four transistor models were read from the kit's continuous models: L from 0.15 um (0.35 um for pfet_01v8_lvt) to 20.2 um, W from 0.42 um to 1010 um a finger, with no holes between them. No other bound lay outside.
     - tests/test_model_bins.py, test_every_legal_end_simulates: one ngspice deck at tt gives each transistor model an operating point at the least and greatest length that any device or switch of it may take, with the least finger width at one finger and the greatest at the greatest count, and res_xhigh_po, res_generic_nd and cap_mim_m3_1 at the ends of their widths and lengths. Every current, including those of the resistors at 1 V, must be finite and above 1 nA, and every capacitance finite and above zero. test_just_past_the_longest_bin_fails requires a pfet_01v8 at 20.21 um to fail the same judge, and garbled, short or zero output and a missing ngspice fail too. With the bound at 40 um the test stops on an nfet_01v8 at 40 um (run once with the bound patched, outside CI). tests/test_layout_bounds.py refuses the case at 40 um and runs DRC and LVS on the pull-up at 20 um. Sizes between the ends are covered by the bins having no holes, which was read and not simulated.

Review of the refinement plan
-----------------------------

A review round sampled and extracted the first tool sizing and read the plan for refinement against those runs. Rows Q3 and Q6 came with the search stage, and Q1, Q2, Q4, Q5 and Q7 with the claim stage (`spuds claim ota1`, OTA1 refinement note, section Claim). No candidate has been claimed yet, so the rows below are covered by the claim stage's tests and its first run, not by a claimed design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Case
     - Fix
     - Covered by
   * - Q1
     - 100 samples of the tool sizing at ss_cold with dcm = -50 mV, extracted, settled to 0.118 % at worst against a nominal 0.0102 %. The log of the settling error had a standard deviation of 0.88, so 20 samples had shown only 5.7 times nominal, and the fixed 7.4-times margin came from another design.
     - A candidate is claimed only when every binding row holds at three standard deviations (spuds.claim.SIGMAS) over at least 30 samples of each sampled corner, view and dcm value: the mean less 3 sigma for gain, ugf and phase margin, the mean plus 3 sigma of the natural log for the settling error, and the greatest sample for the supply current. The claimed design is confirmed with 100 samples at its worst point. When no candidate holds, the spread from each row's nominal run to its point becomes a nominal margin of the next search.
     - tests/test_claim.py: planted sample sets just inside and just past the point of each row, the point of ugf and of the settling error worked out again in the test with explicit sums over the committed samples, and a set that holds by the linear rule but misses by the log rule. tests/test_refine.py: margins moving each row in its sense. `spuds claim ota1 --workers 6` at commit 34954e2 (build/claim/ota1, outside CI) read the tool sizing (trial 0) at ss_cold with dcm = -50 mV over 30 samples: supply current sigma 7.0 %, ugf sigma 6.3 %, log settling sigma 0.87 and a 3-sigma settling point of 0.179 % against a nominal 0.0102 %, so it is not claimed. No candidate has been claimed, so no 100-sample confirmation has run.
   * - Q2
     - With 20 samples at each crossing corner of CI, the gain row fell below 60 dB in 4 of 40 runs at ss_hot_lv, ss_hot_lv_low and fs_hot_lv for the hand sizing and in 7 of 40 at ss_hot_lv for the tool sizing, all at the ends of the output range.
     - The claim stage samples ss_hot_lv, ss_hot_lv_low and fs_hot_lv with ff_hot, 30 samples at dcm = -50 mV and +50 mV on the extracted candidate, after ss_cold. The own sampled rows of signoff/ota1.toml at those corners come with the adoption.
     - tests/test_claim_flow.py requires a candidate that holds to bring statistics from every sampled corner. No real candidate has reached this stage yet, so spuds:crossing_mismatch stays in signoff/pending.
   * - Q4
     - ss_cold read 4.71 MHz and 0.0260 % in the card view against 4.94 MHz and 0.0132 % in the kit view, so a trial claimed at the kit view's bound lands near 3.8 MHz and 0.2 % at three standard deviations in the card view.
     - The claim samples ss_cold again in the card view (`spuds card-view` reruns of the same extracted decks), runs every crossing in both views, and the headroom check covers both views.
     - tests/test_claim_flow.py: a card view whose ugf misses its point stops the candidate at that stage while the kit view holds. A first run of `spuds claim ota1` on the tree of commit ce910fe (before the headroom check moved first) read TPE trial 27 over 30 samples at ss_cold: kit view 4.29 MHz and 0.089 % at the 3-sigma points with dcm = +50 mV, card view 3.91 MHz and 0.217 %, so it stopped at the card view, as the case predicted.
   * - Q5
     - The crossing tt 125 C 1.71 V with resistors and capacitors high read 4.48 MHz against 4.58 MHz at ss_hot_lv and settled worse than every CI corner, so a current cut that stops at ss_hot_lv leaves it under 4 MHz.
     - Every crossing of signoff/ota1_crossings.toml runs on each candidate on nominal devices at dcm = -50 mV, 0 and +50 mV in both views, and every binding row must hold at each.
     - tests/test_claim_flow.py runs the stage with stand-ins. No real candidate has reached it yet.
   * - Q7
     - Halving a 48-finger pair costs 8.3 % of gm against 18.1 % at 16 fingers, so a wide pair claimed at 4.90 MHz leaves its halved version near 4.49 MHz, which CI's 20 samples catch with a probability of about one half.
     - No restriction of the pair. The halved pair (spuds.refine.halved_text) is built and run over the candidate's own samples at ss_cold, and among candidates within 2 % of the least current the one with the lowest mean halved-pair ugf is claimed. claimed.toml keeps its nominal and sampled ugf.
     - tests/test_claim.py picks the claimed candidate in both orders with the 2 % band just inside and just past. tests/test_claim_flow.py builds and samples the halved pair with stand-ins. No real candidate has reached it yet.
   * - Q3
     - ugf fell by 16.5 % to 20.3 % from the bare schematic to the extracted layout of the tool sizing at the six CI corners, of which the 65 fF wiring estimate accounted for about 9 %.
     - The estimate of the search stage is calibrated on the extraction of that sizing (tail 31x2, pair 16x1.5 um, pcas 47x2, as `spuds size ota1` writes it again on the full tables, laid out at commit 6423b84 with the bench runner's wiring option of commit 18a5506, `signoff sim signoff/ota1.toml ac --corner ss_cold --samples 0 --at dcm=-0.05,0,0.05` with and without `--schematic`, and spuds.benchrun.run with the wiring swept from 0 to 160 fF). Extraction took 17.2 % of ugf off the schematic at ss_cold (6.216 to 5.145 MHz at dcm = 0). With 140 fF a side the schematic reads 5.120, 5.140 and 5.127 MHz against 5.129, 5.145 and 5.133 MHz extracted at dcm = -50 mV, 0 and +50 mV (within 0.2 %), 2.0 % low at tt and 3.3 % low at ff_hot. The extracted netlist holds 84 fF on outp and 83 fF on outn, 97 fF a side with the coupling between them counted twice. The rest of the 140 fF stands for the parasitics of internal nodes and the junction areas of the extracted devices, so the estimate reads the phase margin about 8 deg high (84 against 76 deg) and the settling error about 1.5 times high. spuds size keeps its own 65 fF (LAYOUT_WIRING_PF).
     - The calibration run (outside CI, described here). The candidates are extracted and sampled in the claim stage, which is not built yet.
   * - Q6
     - spuds size solved the reference current from the base file whatever sizes it was given and refused a change to the core, so with ref_n at 4 fingers (K from 16 to 8) the solver still returned the old current.
     - The reference is solved from the core of the sizes at hand and cached per core. The passive decks record the segment geometry they measured and refuse another, so a changed segment runs them again, while a changed count of segments does not. check_fixed keeps only the start-up devices, the CMFB switches and capacitors and the finger widths, and spuds size alone still copies the core, its mirrors and the reference resistors from its base file.
     - tests/test_size.py solves the reference at tt from the small tables with ref_n at 2 and 4 fingers and requires an ngspice operating point of each core (spuds.bias.operating_points on the netlist of those sizes) to confirm it within 3 %. At commit 18a5506 it read 0.4902 against 0.4905 uA at 2 fingers and 0.3597 against 0.3605 uA at 4 fingers (-0.21 %), 27 % lower. The search stage now checks the saturation margin of every trial at the 270 headroom corners from the full tables before its first run, and the claim stage checks each candidate again first, then runs startup.sp at 1.71 V and 1.8 V (OTA1 refinement note, section Claim). tests/test_refine.py plants a margin just either side of 50 mV.

Review of the spread-aware search
---------------------------------

A review round read the plan for a search that samples its trials, after the first claim had claimed nothing. Rows V4 and V6 came with the OTA1 model and the placement of every trial (commit 0590d17). V1, V2, V3, V5 and V7 belong to the sampled search and claim and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Id
     - Case
     - Fix
     - Covered by
   * - V4
     - Trial 27 of the first claim missed the vcm window by 20 mV (ncas at ss, 125 C, 1.89 V needs vcm of at least 0.629 V and pcas at ss, 125 C, 1.71 V allows at most 0.609 V). Scored like a run that does not converge, such a trial gave TPE no gradient, and in a run of 49 trials over the whole bounds flat failures kept TPE in its random start-up.
     - Every trial is placed by the OTA1 model before its first run (spuds/model.py, 1.5 s for the 270 headroom corners on one core at commit 0590d17, OTA1 sizing note, section Model and placement). A trial with no window is refused with the window's shortfall in mV, which the sampler is told as one of its constraints, beside the saturation margin's shortfall and a branch's count past its bound. The command prints the count of trials refused for headroom, and candidates.toml holds it (headroom_refused).
     - tests/test_model.py places the start at tt 1 mV inside the window and refuses it 1 mV outside, with a shortfall of 1 mV. tests/test_refine.py refuses a planted trial with no window before any run and tells the sampler its shortfall in mV at 1 mV and 20 mV. `make refine` at commit 0590d17 refused 8 of 40 trials for no window, each before any run (OTA1 refinement note, section Benchmark).
   * - V6
     - sink_bias is fed by ncas_src and pairs with the sink, and the replicas are fed by rep_sink from ref_n. Doubling ref_p alone halves rep_pair's current density and takes about 31 mV (hand estimate at 125 C) from the tail's 38 to 49 mV margin at the hot card-view corners.
     - The search draws each mirrored branch as a ratio of fingers to the device it is actually paired with (the tail and ncas_src to ref_p, sink_bias to the sink, rep_sink to ref_n, rep_pair to the pair, rep_pcas to pcas) and gives it that device's length. The core itself ranges over the whole bounds. A start whose branch has another length than its partner is refused.
     - tests/test_refine.py maps the start to its draws and back, doubles ref_p and ref_n and requires each branch at twice its fingers, refuses a ratio just past a branch's bound with its excess, and builds the start with ref_p at twice its area and requires every branch current of an ngspice operating point at tt to stay within 2 % of the start's (0.51 % at most, xrefp2, when it was written). The ratios keep the currents, but 23 of 40 TPE trials of `make refine` were refused for a branch outside its bounds, because the core's whole bounds reach far past what the branches' bounds allow at the start's ratios.

