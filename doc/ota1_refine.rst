OTA1 refinement, search stage
=============================

`spuds refine ota1 --trials N --seed S --workers W` (spuds/refine.py, `make refine`) improves the sizing of `spuds size` with ngspice in the loop. It is the first of two stages. The search stage screens trials cheaply on the schematic and writes a short list of candidates to build/refine/ota1/candidates.toml. The claim stage, which lays out, extracts and samples each candidate before one is claimed, is not built yet, so no refined design has been adopted.

Search
------

The study starts from build/size/ota1.toml, which is enqueued as trial 0. Each later trial draws the fingers and length of every device of the signal path (pair, tail, pcas, ncas, sink), of the constant-gm core (ref_n, ref_nk, ref_p) and of its mirrors and replicas (rep_sink, ncas_src, sink_bias, rep_pair, rep_pcas), and the count of segments of every resistor. The pair is drawn in multiples of 8 fingers, lengths on a 0.05 um grid, and every size from 1/1.3 to 1.3 times the start's and inside the bounds of spuds.sizes (`--span`, 0 for the whole bounds). The start-up devices, the CMFB switches and capacitors, the finger widths and the segment geometry stay as in the start.

Optuna's TPE sampler (multivariate, with the rows as constraints) or its random sampler (`--sampler random`) draws the trials with a fixed seed, and the run is limited by the count of trials only. The study is kept in a journal file in build/refine/ota1/ota1-SAMPLER-seedS-spanX/, so a stopped run goes on from its finished trials when it is started again with the same options, and a trial left running is marked failed. A progress bar shows the trials done, the best feasible current so far and the ngspice runs.

Each trial writes its sizes, schematic and bench values into its own folder and runs ac.sp and settle.sp through spuds/benchrun.py, one ngspice thread a run and W runs at a time:

1. ss_cold at dcm = -50 mV, 0 and +50 mV. ss_cold binds ugf and settling for every sizing so far, so a trial that misses a row there stops.
2. tt, ff_hot, ss_hot_lv, ss_hot_lv_low and fs_hot_lv at the same three dcm values, and ss_cold again in the model-card resistor view.
3. For a trial that holds every row, ac.sp at ss_cold on the halved pair: spuds.refine.halved_text halves the pair's fingers in a copy of the sizes file, and the adoption will write the fault's patch with it.

A trial is feasible when every binding row (dc_gain, ugf, phase_margin, settling, supply_current) holds on nominal devices at every corner, dcm value and view. The objective is the supply current at the worst of them. A run that stops or prints no figure makes the trial failed, with the first such reason kept. The sampler is told that a failed trial misses every row by far, so that it leaves the region, and it never counts as feasible.

Wiring estimate
---------------

Every deck of a trial carries 140 fF on each output (spuds.refine.WIRING_PF). The constant was calibrated on the extraction of the tool sizing at ss_cold, where the schematic with 140 fF reads within 0.2 % of the extracted ugf at all three dcm values. The run, the output capacitances of the extraction and the figures at tt and ff_hot are in the design review, row Q3. The estimate also stands in for the parasitics of the internal nodes, so it reads the phase margin about 8 deg high and the settling error about 1.5 times high. These figures screen trials only, and a claim rests on the extracted candidates.

Candidates
----------

build/refine/ota1/candidates.toml begins with a line that names the command, the sampler, the seed, the span and the trial count. It holds the five feasible trials with the least worst-corner current, each with its folder and sizes file, the halved pair's ugf at each dcm value and the figures of every run.

Benchmark
---------

`scripts/refine_benchmark.py --trials 40 --seed 1 --workers 4` runs the TPE and the random sampler side by side from the tool sizing, each in its own process with four ngspice runs at a time, and reads both studies back. The figures below are from that run at commit 67179f9 (build/refine/benchmark, outside CI). The first trial is the enqueued start in both, feasible at 8.079 uA, so the first feasible trial is counted among the drawn ones.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - 40 trials, seed 1, span 1.3
     - TPE
     - random
     - random / TPE
   * - ngspice runs to the first feasible drawn trial
     - 438 (trial 11)
     - 810 (trial 25)
     - 1.85
   * - ngspice runs to the first feasible trial below the start's current
     - 1053 (trial 27)
     - 1059 (trial 35)
     - 1.01
   * - least worst-corner supply after 40 trials
     - 7.987 uA
     - 7.414 uA
     - 0.93
   * - feasible, failed
     - 9, 2
     - 6, 0
     -
   * - ngspice runs, their CPU time
     - 1491, 8303 s
     - 1194, 7264 s
     -

.. image:: ota1_refine_history.png

The plot (written by the same script) gives the least feasible current against the ngspice runs. TPE reaches a feasible drawn trial with about half the runs of random search, but in 40 trials it finds the lower current less well: random search drew trial 35 at 7.414 uA, 8.2 % below the start, where TPE's best is 1.1 % below. Both improvements came after about 1050 runs. One seed and 40 trials are too few to rank the samplers on the best current. A trial costs 6 runs when it misses at ss_cold and 45 when it is feasible, so TPE, which finds more feasible trials, spends more runs for the same count. The mean was 5.8 s of CPU time a run.

The candidates' worst-corner currents, against 8.079 uA for the start (trial 0), with the halved pair's ugf at ss_cold on nominal devices at dcm = -50 mV, 0 and +50 mV:

.. list-table::
   :header-rows: 1
   :widths: 16 16 34 34

   * - Sampler
     - Trial
     - Worst-corner supply (uA)
     - Halved pair (MHz)
   * - TPE
     - 27, 0, 11, 29, 24
     - 7.987, 8.079, 8.248, 8.334, 8.383
     - 4.00/3.97/3.83, 4.20/4.21/4.18, 4.12/4.12/4.05, 3.91/3.86/3.66, 4.17/4.17/4.05
   * - random
     - 35, 37, 0, 32, 31
     - 7.414, 7.573, 8.079, 8.176, 8.489
     - 4.22/4.22/4.19, 4.02/4.03/4.00, 4.20/4.21/4.18, 3.97/3.96/3.89, 5.00/5.00/4.94

Of the infeasible drawn trials, 24 of 29 (TPE) and 20 of 34 (random) held every row at ss_cold and then missed the gain row, most often at ss_hot_lv_low, ss_hot_lv and fs_hot_lv, so ss_cold is the hardest corner for ugf and settling but not for gain, and a first stage that also ran those crossings would stop such trials after fewer runs.

Random trial 35 holds the gain row by only 0.49 dB on nominal devices (60.49 dB), and its least ugf is 4.10 MHz, so its margins are thinner than the start's (63.6 dB, 4.54 MHz). The claim stage decides whether any candidate holds at three standard deviations.

Two earlier runs of the same benchmark drew from wider ranges and found no feasible trial besides the start in 50 trials of either sampler. Over the whole bounds (commit 1586b36) 43 of the 49 drawn trials failed to settle or to find an operating point, and TPE then treated failed trials as absent, so it never left its random start-up and drew the same trials as random search. From half to twice the start's (commit 38aa560), with failed trials told to the sampler as missing every row, 12 (TPE) and 17 (random) of 49 failed, most of the others missed the gain row at ss_cold, and the two used 591 and 375 runs. Hence the span of 1.3.

Tests
-----

tests/test_refine.py judges planted figures just inside and just past each row, picks the least current and the worst run in both orders, requires a failed or garbled run to make a failed trial, refuses a missing, garbled or off-grid start file with nothing written, and requires the same seed to draw the same first trials. One short search in CI runs three trials at tt on ngspice from tests/cases/refine_start.toml, with a stand-in that stops every run of trial 2 as a deliberate test fault. It requires a feasible start with the halved pair's figures and the failed trial with its reason.
