OTA1 refinement
===============

`spuds refine ota1 --trials N --seed S --workers W` (spuds/refine.py, `make refine`) improves the sizing of `spuds size` with ngspice in the loop, and `spuds claim ota1` (spuds/claim.py, `make claim`) decides which of its results the tool stands behind. The search stage screens trials cheaply on the schematic and writes a short list of candidates to build/refine/ota1/candidates.toml. The claim stage lays out, extracts and samples each candidate and writes the one it claims to design/ota1/claimed.toml. The claimed design is not yet adopted as design/ota1/sizes.toml.

Search
------

The study starts from build/size/ota1.toml, which is enqueued as trial 0. Each later trial draws:

- the fingers and length of every device of the signal path (pair, pcas, ncas, sink), from 1/1.3 to 1.3 times the start's (`--span`, 0 for the whole bounds), the pair in multiples of 8 fingers;
- the fingers and length of the constant-gm core (ref_n, ref_nk, ref_p) over the whole bounds of spuds.sizes;
- for each mirrored branch, the ratio of its fingers to the device it is paired with (the tail and ncas_src to ref_p, sink_bias to the sink, rep_sink to ref_n, rep_pair to the pair, rep_pcas to pcas), from 1/1.3 to 1.3 times the start's ratio. The branch takes the nearest whole count of fingers and its partner's length, because a mirror between two lengths does not keep its W/L ratio (design review, row V6). A count outside the branch's bounds refuses the trial before any run;
- the counts of segments of the reference resistor (ref_po, ref_nd), within the span.

Lengths lie on a 0.05 um grid. The level shifts (shift_tail, shift_pair, shift_ncas) and vcm are not drawn: every trial is placed by the OTA1 model as `spuds size` places it (OTA1 sizing note, section Model and placement), in 1.5 s on one core for the tool sizing at commit 0590d17. The start-up devices, the CMFB switches and capacitors, the finger widths and the segment geometry stay as in the start, and a start whose branch has another length than its partner is refused.

Optuna's TPE sampler (multivariate, with the rows as constraints) or its random sampler (`--sampler random`) draws the trials with a fixed seed, and the run is limited by the count of trials only. The study is kept in a journal file in build/refine/ota1/ota1-SAMPLER-seedS-spanX/, so a stopped run goes on from its finished trials when it is started again. On a terminal a progress bar shows the trials done, the best feasible current so far and the ngspice runs.

The study records what its trials were drawn from and judged by: the start, integrator and limits files (by their SHA-256), the names of the drawn parameters, the margins file, the corners, span, sampler, seed, kit, the table folder of the headroom check and the wiring estimate. A study whose journal is cut short or garbled, or whose trials were judged by other options, is refused in one line before anything is written, and so is a study made by a spuds that recorded no options. A lock file (study.lock) holds the folder while a run goes on, so that a second run into it is refused with the process that holds it. Ctrl-C stops the run with one line that names the trial it stopped in, and the ngspice runs in flight are killed, because ngspice in batch mode ignores SIGINT. When the command is started again, every trial that a stop left unfinished (failed by the Ctrl-C, or left running by a run that was killed) is queued once more with its own sizes before any new draw, so the start is never lost, and it gets a new trial number. The interrupted trial stays in the journal as failed and is not counted.

`--integrators` takes another integrator file, so another coefficient set is searched without overwriting design/integrators.toml.

Each trial writes its placed sizes, schematic and bench values into its own folder and runs ac.sp and settle.sp through spuds/benchrun.py, one ngspice thread a run and W runs at a time. It stops at the first stage it misses:

1. Placement and the saturation margin of every device at the 270 headroom corners, from the full gm/ID tables (`--tables`, build/gmid by default). Neither needs an ngspice run. A trial that leaves no vcm window is refused with the window's shortfall in mV, and one under 50 mV of margin with its shortfall against 50 mV.
2. ss_cold at dcm = -50 mV, 0 and +50 mV, where ugf and settling bind.
3. The three crossing corners ss_hot_lv, ss_hot_lv_low and fs_hot_lv, where gain binds.
4. tt and ff_hot.
5. ss_cold and the three crossing corners again in the model-card resistor view.
6. For a trial that holds every row, ac.sp at ss_cold on the halved pair: spuds.refine.halved_text halves the pair's fingers in a copy of the sizes file, and the adoption will write the fault's patch with it.

A trial is feasible when every binding row (dc_gain, ugf, phase_margin, settling, supply_current) holds on nominal devices at every corner, dcm value and view. The objective is the supply current at the worst of them. The sampler is told each row's shortfall, the saturation margin's, the window's in mV and a branch's count past its bound, so that it learns where each closes. A run that stops or prints no figure, or a core with no operating point, makes the trial failed, with the first such reason kept. The sampler is told that a failed trial misses every row by far, and it never counts as feasible. The command prints the count of trials refused for headroom and for a branch's bounds, and candidates.toml holds both (headroom_refused, bounds_refused).

Wiring estimate
---------------

Every deck of a trial carries 140 fF on each output (spuds.refine.WIRING_PF). The constant was calibrated on the extraction of the tool sizing at ss_cold, where the schematic with 140 fF reads within 0.2 % of the extracted ugf at all three dcm values. The run, the output capacitances of the extraction and the figures at tt and ff_hot are in the design review, row Q3. The estimate also stands in for the parasitics of the internal nodes, so it reads the phase margin about 8 deg high and the settling error about 1.5 times high. These figures screen trials only, and a claim rests on the extracted candidates.

Candidates
----------

build/refine/ota1/candidates.toml begins with a line that names the command, the sampler, the seed, the span and the trial count. Its paths (the start, each candidate's folder and sizes file) are given from the folder of the file, and the claim stage reads them the same way. It holds the five feasible trials with the least worst-corner current, each with its folder and sizes file, the halved pair's ugf at each dcm value, its least saturation margin and the figures of every run. With `--margins` (written by the claim stage) every nominal figure is moved by its row's margin before it is judged, and the study is kept apart as ota1-SAMPLER-seedS-spanX-roundR.

Benchmark
---------

`make refine` (`spuds refine ota1 --trials 40 --seed 1`, eight ngspice runs at a time) ran on the output of `make size` at commit 0590d17 in 1 min 49 s, as a new user would run it. `scripts/refine_benchmark.py --trials 40 --seed 1 --workers 2` then ran the TPE and the random sampler side by side at commit a0cb9d8, which changed only the plot's title (build/refine/benchmark, outside CI), and its TPE study drew the same 40 trials as `make refine`. The first trial is the enqueued start in both, feasible at 8.758 uA (ss_hot_lv_low in the card view, dcm = -50 mV), so the first feasible trial is counted among the drawn ones.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - 40 trials, seed 1, span 1.3
     - TPE
     - random
     - random / TPE
   * - refused before any run: no vcm window, short of saturation margin, a branch outside its bounds
     - 8, 0, 23
     - 0, 0, 30
     -
   * - failed: no operating point of the core or the signal path
     - 6
     - 8
     -
   * - ngspice runs to the first feasible drawn trial
     - 132 (trial 32)
     - none in 40 trials
     - none
   * - least worst-corner supply after 40 trials
     - 8.027 uA (trial 32)
     - 8.758 uA (the start)
     - 1.09
   * - feasible
     - 2
     - 1
     -
   * - ngspice runs, their CPU time
     - 132, 349 s
     - 69, 188 s
     -

.. image:: ota1_refine_history.png

The plot (written by the same script) gives the least feasible current against the ngspice runs. The five candidates of `make refine` are only two, against 8.758 uA for the start (trial 0), with the halved pair's ugf at ss_cold on nominal devices at dcm = -50 mV, 0 and +50 mV:

.. list-table::
   :header-rows: 1
   :widths: 16 34 34 16

   * - Trial
     - Worst-corner supply (uA)
     - Halved pair (MHz)
     - Saturation margin (mV)
   * - 32
     - 8.027
     - 4.18/4.20/4.16
     - 57.2
   * - 0
     - 8.758
     - 4.20/4.21/4.18
     - 51.8

Trial 32 has ref_p at 6 fingers of 1.9 um, the tail at 48 fingers of 1.9 um (a ratio of 8.0 against the start's 7.75), ref_n at 2 fingers of 0.6 um and ref_nk at 28 fingers of 1.75 um, and placement gave it vcm = 0.65 V. It draws 8.4 % less than the start at the worst corner, and its least ugf is 4.35 MHz (ss_hot_lv) against the start's 4.54 MHz.

Most of the 40 trials never reach a run. The core ranges over the whole bounds while its branches keep their ratios, so a ref_p above 8 fingers asks for more than the tail's 64 at the start's ratio of 7.75, and a ref_p or ref_n of one finger can leave ncas_src or rep_sink with none. 23 of the TPE trials and 30 of the random ones were refused for that, the ten random start-up trials of TPE among them. Of the failed trials, 3 (TPE) and 6 (random) drew a core with no operating point between 2 nA and 20 uA at some headroom corner, and the rest a current outside a table's curve or a signal path that did not settle. One seed and 40 trials are too few to rank the samplers.

An earlier benchmark at commit 67179f9, before placement and the ratios, drew every size within 1.3 times the start's, ran the card view at ss_cold only and had no headroom check. There the start read 8.079 uA, TPE reached its first feasible drawn trial after 438 runs against 810 for random search, and the least currents after 40 trials were 7.987 uA (TPE) and 7.414 uA (random), in 1491 and 1194 runs. Two runs before that drew from wider ranges and found no feasible trial besides the start in 50 trials of either sampler (commits 1586b36 and 38aa560), hence the span of 1.3.

Claim
-----

`spuds claim ota1 --workers W` takes the candidates in order of their worst-corner current. Each is copied with the project's sources into its own folder under build/claim/ota1/round-R/trial-NNNN/project, built there with `make netlist layout`, and run through `signoff sim` in its design mode on the extracted netlist. The stages below run in this order, and a candidate that misses one stops there:

1. The saturation margin of every device at the 270 headroom corners of `spuds size` (five processes, three temperatures, three supplies, three passive corners and both resistor views, each at dcm = -50 mV and +50 mV and both ends of the output range), with the constant-gm core of the candidate solved from the full gm/ID tables. The least margin must be at least 50 mV. It needs no ngspice run, so it comes first.
2. ss_cold with 30 mismatch samples (fixed seeds) at dcm = -50 mV and +50 mV, in the kit resistor view.
3. The same runs in the model-card resistor view, through the reruns of `spuds card-view`.
4. ff_hot, ss_hot_lv, ss_hot_lv_low and fs_hot_lv with 30 samples at the same two dcm values.
5. Every crossing of signoff/ota1_crossings.toml on nominal devices at dcm = -50 mV, 0 and +50 mV, in both resistor views. Every binding row must hold at each.
6. startup.sp at 1.71 V and 1.8 V at the six corners of signoff/ota1.toml, against the start-up row.
7. The halved pair (spuds.refine.halved_text, the generator of the half_input_pair fault) built and run through ac.sp over the same samples at ss_cold.

A binding row holds at a sampled corner, view and dcm value when its point lies inside the limit. The point is the mean less three standard deviations (SIGMAS in spuds/claim.py) for gain, ugf and phase margin, and the exponential of the mean plus three standard deviations of the natural log for the settling error, because that error falls exponentially with the tail current and its spread is far from normal on a linear scale. The supply current is judged at its greatest sample. The standard deviation is the sample one, over n - 1.

Among the candidates that hold every stage, the one with the least greatest sampled supply current is claimed. If others lie within 2 % of that current, the one whose halved pair reads the lowest mean ugf over the samples is claimed instead, so that CI's draw is the surer to catch the fault. Once a candidate holds, a later one is assessed only if its search-stage current lies within 2 % of the holding one's. The claimed design is then run once more on the bare schematic by the project's own runner (spuds/benchrun.py, no wiring estimate) at the six corners and three dcm values, which is what the adoption matches signoff's schematic runs against, and with 100 samples at whichever of ss_cold and ss_hot_lv its statistics put nearest a limit, at dcm = -50 mV. Every one of those samples must hold every row.

design/ota1/claimed.toml begins with a line that names the command, the candidates file with its sampler, seed and trial count, the round and the sample count. It holds the sizes of the claimed candidate under [sizes], the bare-schematic and extracted figures, the start-up currents, for each row, corner, view and dcm the nominal run, mean, standard deviation, point and worst sample, the halved pair's nominal and sampled ugf, the least saturation margin and the confirmation's counts. build/claim/ota1/record.rst keeps the claim table of every round.

When no candidate of a round holds, the spread each row showed between its nominal extracted run and its point becomes a nominal margin of the search stage: an offset in dB or degrees for gain and phase margin, and a factor for ugf, settling and supply current, the worst over every statistic of the round. `spuds claim` writes them to round-R/margins.toml and runs the search again into round-R+1/search with `--margins`, in a study of its own, where every nominal figure of a trial is moved by its margin before it is judged. After three rounds without a claim, or sooner when a search finds no trial that holds its margins, the command stops, and the best candidate's figures stand in signoff/pending as unmet. A later round starts from the sizes that the candidates' own search started from (the file's start), with the same integrator file. A claim that is stopped goes on when it is started again, because each `signoff sim` run and card-view rerun that finished with the same arguments and the same project sources, sizes and layout script is read back. Ctrl-C stops it with one line that names the round, the trial and the stage, and claim.lock in the run folder refuses a second claim into it. `--integrators` gives the integrator file of the project copies, the bare schematic runs and each new search. Before the first build the claim reads every gm/ID table that its saturation stage needs, and it refuses a run folder inside the project's own tree outside build/ (a project copy made there would copy itself) and a claimed file inside the run folder.

First claim
-----------

`spuds claim ota1 --workers 6 --rounds 3 --trials 40 --seed 1` ran at commit 34954e2 on the five TPE candidates of the benchmark's study (seed 1, span 1.3, 40 trials, read into build/refine/ota1 by `spuds refine ota1 --trials 40 --seed 1`, which ran no new trial). It claimed nothing. The table is build/claim/ota1/record.rst of that run:

.. list-table::
   :header-rows: 1
   :widths: 8 8 14 26 44

   * - Round
     - Trial
     - Search current (uA)
     - Stopped at
     - Limiting row, corner and margin
   * - 1
     - 27
     - 7.987
     - saturation
     - tail at ff, 125 C, 1.71 V, passives low, card view: -9 mV against 50 mV
   * - 1
     - 0 (the tool sizing)
     - 8.079
     - ss_cold kit, 30 samples
     - settling at dcm = -50 mV: 3-sigma point 0.1785 % against 0.1 %
   * - 1
     - 11
     - 8.248
     - saturation
     - tail at sf, 125 C, 1.71 V, passives low, card view: 44 mV
   * - 1
     - 29
     - 8.334
     - saturation
     - tail at ff, 125 C, 1.71 V, passives low, card view: -54 mV
   * - 1
     - 24
     - 8.383
     - saturation
     - tail at ff, 125 C, 1.71 V, passives low, card view: -1 mV
   * - 2
     - none
     - 
     - search
     - none of 40 trials held with the margins of round 1

Only the tool sizing keeps 50 mV of saturation margin at every headroom corner (51.8 mV, pcas at ss, 125 C, 1.71 V), because `spuds size` places the level-shift segments and vcm for the sizes it chose, while the search draws the segment counts and keeps the start's vcm. The search stage did not check headroom when these candidates were drawn. It does now, and so every one of them would have been refused there.

The tool sizing at ss_cold over 30 samples, extracted, kit view (round 1):

.. list-table::
   :header-rows: 1
   :widths: 22 12 16 16 16 18

   * - Row, dcm
     - Nominal
     - Mean
     - Sigma
     - Point
     - Worst sample
   * - gain (dB), -50 mV
     - 74.47
     - 73.34
     - 1.69
     - 68.27
     - 68.04
   * - ugf (MHz), -50 mV
     - 5.129
     - 5.039
     - 0.318
     - 4.086
     - 4.421
   * - phase margin (deg), -50 mV
     - 75.85
     - 75.80
     - 0.107
     - 75.48
     - 75.61
   * - settling (%), -50 mV
     - 0.0102
     - 0.0132 (geometric)
     - 0.867 (log)
     - 0.1785
     - 0.0706
   * - supply current (uA), -50 mV
     - 4.360
     - 4.284
     - 0.299
     - 4.800 (greatest)
     - 4.800
   * - settling (%), +50 mV
     - 0.0104
     - 0.0129 (geometric)
     - 0.870 (log)
     - 0.1751
     - 0.0711

The spread matches the review's 100 samples of the same sizing (log sigma 0.88, current sigma 7.3 %). Trial 27 has a smaller spread, because the search changed its core and mirrors: a first run of the same command on the tree of commit ce910fe, before the headroom check moved first, read it over 30 samples at ss_cold with a log sigma of the settling error of 0.53 and a current sigma of 4.3 % to 4.5 % in the kit view, and it held there (3-sigma points 4.29 MHz and 0.089 % at dcm = +50 mV). In the card view the same samples read 3.91 MHz and 0.217 %, so it stopped at the card view, and in the run above at the headroom check.

The margins that round 1 fed back (build/claim/ota1/round-1/margins.toml) are those of the tool sizing, the only candidate sampled: 6.2 dB of gain, 0.36 deg of phase margin, a factor of 1.255 on ugf, 17.5 on the settling error and 1.102 on the supply current. Of the 40 trials of the second search (build/claim/ota1/round-2/search), 37 missed the headroom check before any run, the start missed the settling margin at ss_cold, and trial 32 missed ugf and settling there, in 12 ngspice runs. With no candidate, there was nothing to sample in round 2, and a third round with the same margins would search the same way, so the command stopped after two rounds.

What stops the claim today is headroom, before the spread: most drawn sizes leave the tail or a cascode out of saturation at the hot 1.71 V corners. Placing the level shifts and vcm for each trial, as `spuds size` does (spuds.size.place), took 112 s on one core for trial 32 of the second search, in a scratch script at commit 34954e2, and for trial 27 it found no vcm window at all (ncas at ss, 125 C, 1.89 V needs at least 0.629 V and pcas at ss, 125 C, 1.71 V at most 0.609 V), so it was not then part of the search. Every trial is now placed before its first run (section Search), and a trial with no window is refused with its shortfall. No claim has run since, so spuds:refine stays in signoff/pending with the tool sizing's figures.

When the study of round 2 was stopped and started again, its seeded sampler drew the first trials of its random start-up once more (trials 8 to 10 repeat trials 1 to 3), so a stopped search spends some trials on repeats. This run was made before interrupted trials were queued again (commit 34954e2), and the repeats of the random start-up are not changed by that.

Tests
-----

tests/test_refine.py judges planted figures just inside and just past each row, picks the least current and the worst run in both orders, requires a failed or garbled run to make a failed trial, refuses a missing, garbled or off-grid start file with nothing written, and requires the same seed to draw the same first trials. One short search in CI runs three trials at tt on ngspice from tests/cases/refine_start.toml, with a stand-in that stops every run of trial 2 as a deliberate test fault. It requires a feasible start with the halved pair's figures and the failed trial with its reason.

tests/test_claim.py holds planted sample sets just inside and just past the point of each row (tests/cases/claim_samples.toml, with its generator), works the point of ugf and of the settling error out again with explicit sums over the committed samples, as a second computation, and shows that the log rule, not the linear one, judges the settling error. It picks the worst statistic and the claimed candidate in both orders, with the 2 % band just inside and just past, requires a missing sample, a stopped run, a run without figures or without its nominal run to fail, and refuses a missing or garbled candidates file or margins file with nothing written. tests/test_claim_flow.py runs the stages with stand-ins for signoff, make and ngspice: a candidate that holds reaches every stage, a planted error in one sample or a make or signoff that fails makes a failed candidate, a card view with a low ugf stops at the second stage, a second round is searched with the margins of the first, and a finished run is read back only for the same sources and sizes.

tests/test_bad_inputs.py runs every case of tests/cases/refine_commands.toml: the bad inputs, stops and doubled runs of both commands that the design review's row M14 lists. The refused cases must give one line with exit status 1 and leave every file of the case's folder unchanged. The Ctrl-C, restart and two-at-once cases run the command line in a process group of its own with stand-ins for ngspice, make and signoff, one of which sends SIGINT to the group as a terminal would, and tests/cases/spuds_planted_headroom.py plants the headroom check, because CI has no full gm/ID tables. tests/test_refine.py also requires a trial left running to run again, the passive decks to run only at the first headroom check, and the study's options to be recorded and compared.
