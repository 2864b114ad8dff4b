gm/ID tables
============

SPUDS sizes from tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt that it sweeps itself in batch ngspice. Each table holds one device at one process corner and temperature, for one finger at the width of the ``[finger]`` table of design/ota1/sizes.toml (2 um for nfet_01v8, 0.5 um for both PMOS devices). Every sized device is built from such fingers, so the kit's binned models are read at the width that was tabulated. ``make tables`` (``spuds tables``) writes ``build/gmid/DEVICE-CORNER-TEMPC.npz`` for the five process corners at -40 C, 27 C and 125 C, 45 tables from 450 decks. The tables are built, never committed.

Sweep
-----

One deck covers one device, length, corner and temperature, runs in its own folder under ``build/gmid/runs`` with one ngspice thread, and the decks run in parallel over the workers. The source of the device is at ground. For each VSB the deck alters the bulk source and runs a nested DC sweep of VGS (inner) and VDS (outer), writing the saved operating-point vectors to a binary raw file. The noise part then runs one noise analysis at 1 Hz at every point of its grid, with the drain current sensed by a zero-volt source and turned into a voltage across 1 Ohm by a CCVS, and keeps the channel thermal (``id``) and flicker (``1overf``) contributions of the device.

====================  =========================================  ===========================
axis                  DC grid                                    noise grid
====================  =========================================  ===========================
L                     0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1, 1.5,  same
                      2, 3, 4 um (pfet_01v8_lvt from 0.35 um)
VGS                   0 to 1.8 V in 25 mV                        same
VDS                   0.05 to 1.8 V in 50 mV                     0.1, 0.2, 0.4, 0.6, 0.9, 1.8 V
VSB                   0 to 1.2 V in 0.1 V                        0, 0.2, 0.4, 0.8, 1.2 V
====================  =========================================  ===========================

The lengths are the kit's bin edges with a point between each pair, so that no interpolation in L crosses a bin edge on the full grid. A noise point costs some twenty times a DC point, so noise has fewer VDS and VSB values. Voltages are magnitudes for both polarities, and the PMOS tables hold the same positive quantities as the NMOS ones.

=============  ======  ==============================================================
array          unit    content
=============  ======  ==============================================================
id             A       drain current
gm, gds, gmbs  S       the model's small-signal conductances
cgg            F       gate capacitance, intrinsic part plus cgso, cgdo and cgbo
cgs, cgd       F       gate-source and gate-drain capacitances, positive, with overlap
cdd            F       drain capacitance, intrinsic plus cgdo and the drain junction
vth, vdsat     V       the model's threshold and saturation voltage
sth, sfl       A^2/Hz  channel thermal and flicker noise density at 1 Hz
=============  ======  ==============================================================

The model's own ``cgg``, ``cgs``, ``cgd`` and ``cdd`` leave out the overlap and junction capacitances, which BSIM4 reports apart as ``cgso``, ``cgdo``, ``cgbo`` and ``capbd``. The first second-simulation run, on an uncommitted draft of the sweep that stored the model's own values, showed this as a gate-drain capacitance about 190 times below the AC admittance of the same device (2.6 aF against 495 aF for nfet_01v8 at L = 1 um). The tables therefore hold the sums that the terminals see. ngspice also gives the per-device noise contributions as root densities unless ``sqrnoise`` is set, which both decks now set.

Lookup
------

``spuds.tables.Table`` reads a table with scipy's RegularGridInterpolator, linear on the axes log L, VGS, VDS and VSB. Quantities that are positive over the whole table (currents, conductances, capacitances, noise) are interpolated as logarithms, which follow the exponential of weak inversion and the 1/L of strong inversion. All quantities of one grid are read in one call.

- By bias point: ``value(name, l, vgs, vds, vsb)`` for any array and for the ratios ``id/w`` (A/um), ``gm/id``, ``gm/gds``, ``ft`` (gm over 2 pi cgg) and ``cgg/w`` (F/um).
- By gm/ID: ``vgs_at(gm_id, l, vds, vsb)`` finds the VGS on the strong-inversion side of the gm/ID peak, the last crossing when the curve falls, rises and falls again, and ``by_gm_id(name, gm_id, l, vds, vsb)`` reads any quantity or ratio there.
- Over corners: ``worst(tables, name, "least" or "greatest", ...)`` gives the value and the table it came from.

A point outside the swept grid is refused with the axis, the value and the swept range named (``l: 4.5 um is outside the swept 0.15 to 4 um of the nfet_01v8 tt 27 C table``). Noise is refused outside its own grid. A gm/ID above the peak or below the value at VGS = 1.8 V is refused with the peak or the least value named. A missing, truncated or incomplete table file is refused before any lookup.

In the short tables of ``spuds tables --short`` at commit c29205a, the peak of gm/ID lies in deep weak inversion (28.5 S/A for nfet_01v8 at tt, 27 C, L = 1 um, VDS = 0.9 V), and that pfet_01v8 at 0.5 um per finger has a shoulder near gm/ID 17 at L = 2 um, VDS = 0.6 V and VSB = 0.3 V, where gm/ID stays between 17.7 and 16.2 S/A from VGS = 0.8 V to 1.0 V while the current density rises thirtyfold. A gm/ID target in that range fixes the current density only loosely.

Second simulation
-----------------

``spuds tables-check`` compares each table of the short sweep (``spuds tables --short``: L = 0.5, 0.7, 1, 1.5 and 2 um, tt, 27 C) with single-point decks of the same device at four points per device: one on the grid, one between grid points in L and VGS, one with VSB = 0.3 V, and one between grid points on every axis. The single-point deck takes the drain current from the zero-volt source in the drain, gm, gds and gmbs as central differences of that current over 1 mV, the capacitances from the imaginary part of the terminal currents in an AC analysis at 1 MHz with each of gate, drain and source driven in turn, and the noise from its own noise analysis. Only vth comes from the same model output as the table. The tolerance is 1 % on the grid and 3 % between grid points, so a factor of 2 or a swapped sign always shows. tests/test_tables.py holds the same comparison, and also plants a table with gm doubled and cgs negated, which the check flags.

Run of ``spuds tables-check`` at commit c29205a: 132 rows, of which 126 are within tolerance.

- On the grid, id agrees to 0.00 % and the conductances to 0.22 to 0.66 %. The model's gm is taken at the internal nodes, so it exceeds the terminal value by the drop across the source and drain resistances.
- Between grid points the currents and conductances lie within 2.3 %, except the gds of pfet_01v8 between steps of every axis (+3.27 %), and the capacitances within 0.7 %, except the cgd of pfet_01v8_lvt (-1.82 %).
- Noise between grid points lies within 2.4 % except at two nfet_01v8 points near threshold: flicker noise -4.00 % between L and VGS steps, and thermal and flicker noise -3.79 % and -5.17 % between steps of every axis.
- The cgd of pfet_01v8_lvt lies 1.67 % below the AC admittance on the grid and 2.48 % below with VSB = 0.3 V, about 0.2 aF of 10.5 aF. The cause is not found.

These six rows are listed misses in tests/test_tables.py.

Second lookup
-------------

pygmid 1.2.12 (PyPI) reads the same short table through ``export_mat``, a .mat file with one struct named after the device and the fields L, VGS, VDS, VSB, W, ID, GM, GDS, GMB, CGG, CGS, CGD, CDD and VT (noise is left out, because it has its own grid). gm/ID, current density and gm/gds are compared at four bias points and at three gm/ID values per device, with a tolerance of 1 %. pygmid's own sweep writes a Spectre netlist and calls Spectre, so only its lookup runs here.

In the same run (commit c29205a), the two bias points on the grid agree to better than 1e-9, which confirms the axes and their order. The gm/ID lookups agree within 0.93 % except at gm/ID 18 on the pfet_01v8 shoulder (+1.75 %). Between grid points gm/ID agrees within 0.43 % and gm/gds within 0.47 %, except 1.06 % and 2.23 % for the two PMOS devices between L and VGS steps, but the current density parts by 2.6 % to 8.8 %, because pygmid interpolates currents linearly in VGS and L where ours reads logarithms. The separate decks of the second simulation sit at the same points, and ours lies nearer to them at five of the six: within 0.96 % for both PMOS devices where pygmid is 5.8 % to 9.7 % high, and 2.1 % and 2.2 % low for nfet_01v8 where pygmid is 0.5 % and 2.9 % high. The nine rows beyond 1 % are listed misses in tests/test_tables.py.

Benchmark
---------

``scripts/gmid_benchmark.py`` times the full sweep on 1, 2 and all workers in one run, then the growth with the number of lengths, then 10,000 lookups. ``os.cpu_count()`` gives 8 on this machine, so all workers means 8. Figures of the run at commit 9505e32 unless named otherwise:

==========================================  ===========
full sweep, 450 decks                       wall time
==========================================  ===========
1 worker                                    793.6 s
2 workers                                   418.4 s (1.90 times faster)
8 workers                                   147.7 s (5.37 times faster)
==========================================  ===========

A deck takes 1.54 s to 2.64 s, and the 450 decks took 741.4 s together on one worker. A deck holds 34,164 DC points and 2,190 noise points, so the sweep costs 48 us per DC point with the noise and the model loading included. On one worker the run took 52 s beyond the decks' own time, nearly all of it after the last deck, where the 45 compressed tables are written one at a time. The time grows linearly with the number of lengths: nfet_01v8 at tt and 27 C took 3.7 s, 7.2 s, 14.4 s and 19.0 s for 2, 4, 8 and 11 lengths on one worker, 1.7 s to 1.9 s a length.

10,000 lookups of gm/ID at random points of the short nfet_01v8 table (seed 1), one call a point, took 4.98 s in ours and 4.35 s in pygmid's ``look_up`` at commit 9505e32. Ours then read each quantity through its own interpolator. With one interpolator over all quantities of a grid, the run at commit c29205a took 3.04 s in ours and 3.63 s in pygmid. The two lookups differ by 0.08 % at the median point and 1.3 % at most, again from the logarithms.
