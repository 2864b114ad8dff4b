# SPUDS

SPUDS sizes the switched-capacitor integrator OTAs of single-bit discrete-time delta-sigma modulators on SKY130. It turns loop coefficients into integrator specifications, sizes each OTA from gm/ID tables that it sweeps itself from nfet_01v8, pfet_01v8 and pfet_01v8_lvt in batch ngspice, and refines the sizing with ngspice in the loop. A block counts only when it meets its written specification over corners and mismatch, is clean in DRC and LVS, and still works after extraction.

The first block is OTA1, the fully differential OTA with switched-capacitor CMFB that drives the first integrator of a microwatt second-order modulator clocked at 1 MHz. Its specification is `signoff/ota1.limits.toml`, and doc/ota1.rst describes the circuit and its first sizing.

## Set-up

The machine needs ngspice, Magic, Netgen, KLayout, tclsh and the sky130A PDK under `$PDK_ROOT`, and the sign-off command `signoff` on the PATH. Python 3.11 or newer.

Run the main job (integrator specifications from the default coefficients in design/modulator.toml, then netlist, layout and sign-off of OTA1):

    python3 -m venv .venv && .venv/bin/pip install -e ".[test]" && PATH=$PWD/.venv/bin:$PATH make design

Pass the tests (pytest, then the whole sign-off run):

    bash .ci/run

`.ci/run` installs what it uses (Debian packages and the Python packages), writes the integrator specifications, the schematic, the bench values and the operating-point note again and requires each to equal its committed copy, builds the layout from source, runs `make test` and prints the open items of `signoff/pending` and its own run time.

## Sign-off

`signoff` is a tool the project needs and does not contain. `signoff run signoff/ota1.toml` judges what the flow has built: DRC, LVS, extraction and every row of the specification over its corners and mismatch samples, and the planted faults. Its last line decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

## Flow

| step | command | writes |
|---|---|---|
| integrator specifications | `make spec` (`spuds spec`) | design/integrators.toml |
| gm/ID tables of nfet_01v8, pfet_01v8 and pfet_01v8_lvt, outside CI (450 decks) | `make tables` (`spuds tables`) | build/gmid/DEVICE-CORNER-TEMPC.npz |
| tables against single-point decks and pygmid's lookup | `make tables-check` (`spuds tables --short`, then `spuds tables-check`) | build/gmid/short, build/gmid/check |
| OTA1 sized from the integrator specification and the tables, outside CI | `make size` (`spuds size ota1`) | build/size/ota1.toml |
| the sized schematic through ac.sp and settle.sp against its prediction, outside CI | `make size-check` (`spuds size-check ota1`) | build/size/check/comparison.rst |
| search stage of refinement from the sizing, with ngspice in the loop, outside CI | `make refine` (`spuds refine ota1 --trials 40 --seed 1`) | build/refine/ota1/candidates.toml |
| claim stage of refinement: each candidate laid out, extracted and sampled, the claimed one confirmed over 100 samples, outside CI | `make claim` (`spuds claim ota1`) | design/ota1/claimed.toml, build/claim/ota1/record.rst |
| schematic and bench values | `make netlist` (`spuds netlist ota1`) | cells/ota1.spice, benches/ota1_values.spice |
| layout | `make layout` (`spuds tcl ota1`, then Magic) | build/gds/ota1.gds |
| operating point in both resistor views | `spuds bias ota1` | doc/ota1_op.rst |
| crossings of the specification's ranges, outside CI | `make crossings` (`signoff sim signoff/ota1_crossings.toml`, then `spuds card-view`) | build/crossings/kit, build/crossings/card/values.csv |
| integrator rules against a transistor-level transient at tt | `make rules` (`spuds rules ota1`) | build/rules |
| sign-off | `make signoff` | build/signoff/ota1/report.json |

doc/gmid_tables.rst describes the tables, their lookup, both comparisons and the benchmark, doc/ota1_sizing.rst the sizing, its margins, its prediction against the schematic and the OTA1 model (spuds/model.py) that size, refine and claim share, and doc/ota1_refine.rst both stages of refinement, the benchmark of the search against random search and the claim table. `spuds refine` and `spuds claim` take `--integrators` for another coefficient set, and a run stopped by Ctrl-C goes on when the same command is given again. design/ota1/sizes.toml is not yet the output of `spuds size`. The loop coefficients, clock, levels and capacitor estimates live in design/modulator.toml, and doc/integrator_rules.rst derives what `spuds spec` computes from them. The sizes and the output common mode vcm live in design/ota1/sizes.toml. Testbenches are plain ngspice decks in benches/. Generated files say in their first line which command wrote them. Every command checks all its inputs and outputs before it runs or writes anything, refuses a bad one in one line that names the file, the field and the value, and writes its outputs only once all of them can be written.

## Packages

All Python packages come from PyPI: numpy, scipy, optuna 4.6.0 and matplotlib, with pytest and pygmid 1.2.12 for the tests. Optuna is pinned because its samplers draw other trials from the same seed in another version, and the refinement benchmark ran on 4.6.0. The tests read the short gm/ID tables with pygmid's Lookup as a second implementation of the lookup. pygmid's own sweep needs Spectre, which is not on the machine, so it is not used.
