# Bad inputs of tables, tables-check, size and size-check, numbered as in the design review's table of them.
# Each must be refused in one line that holds every word, with exit status 1 and nothing written. {tmp} is the
# test's own folder; copy takes files of the project, write makes small files, tables makes the three tables of
# tt at 27 C from tables_tiny.toml at the sizes' finger widths, with the nfet_01v8 one changed.

# OUTPUTS THAT REPLACE INPUTS
[[case]]
number = "1"
write = {"T/nfet_01v8-tt-27C.npz" = "a table of twelve megabytes"}
args = ["size", "ota1", "--tables", "{tmp}/T", "--out", "{tmp}/T/nfet_01v8-tt-27C.npz", "--runs", "{tmp}/runs"]
words = ["T/nfet_01v8-tt-27C.npz: --out: lies inside --tables", "an input of the same command"]

[[case]]
number = "2"
copy = {"B/ota1.toml" = "design/ota1/sizes.toml"}
args = ["size", "ota1", "--base", "{tmp}/B/ota1.toml", "--runs", "{tmp}/B", "--out", "{tmp}/out.toml"]
words = ["B: --runs: holds --base", "B/ota1.toml, an input of the same command"]

[[case]]
number = "3"
copy = {"O/comparison.rst" = "design/ota1/sizes.toml"}
args = ["size-check", "ota1", "--sizes", "{tmp}/O/comparison.rst", "--out", "{tmp}/O"]
words = ["O: --out: holds --sizes", "O/comparison.rst, an input of the same command"]

[[case]]
number = "4"
tables = {}
args = ["tables", "--short", "--device", "nfet_01v8", "--device", "nfet_01v8", "--out", "{tmp}/T"]
words = ["(command line): --device: 'nfet_01v8' is given twice"]

# REPEATED OR COLLIDING REQUESTS
[[case]]
number = "5"
args = ["tables", "--short", "--corner", "tt", "--corner", "tt", "--out", "{tmp}/F"]
words = ["(command line): --corner: 'tt' is given twice"]

[[case]]
number = "6"
args = ["tables", "--short", "--temperature", "27", "--temperature", "27.0000001", "--out", "{tmp}/F"]
words = ["(command line): --temperature: 27 C and 27.0000001 C both give the table name nfet_01v8-tt-27C.npz"]

[[case]]
number = "7"
args = ["tables", "--device", "pfet_01v8_lvt", "--length", "0.25", "--length", "0.5", "--length", "0.7", "--out", "{tmp}/F"]
words = ["(command line): --length: 0.25 um is below 0.35 um, the least length of pfet_01v8_lvt"]

# VALUES ACCEPTED THAT THE COMMAND CANNOT MEET OR IGNORES
[[case]]
number = "8a"
args = ["size", "ota1", "--integrators", "{cases}/size_integrators_load_high.toml", "--out", "{tmp}/o.toml", "--runs", "{tmp}/runs"]
words = ["integrator 1: load_integration_high_pf: 1e+308 pF lies outside the 0.581373 pF to 0.83158 pF"]

[[case]]
number = "8b"
args = ["size", "ota1", "--integrators", "{cases}/size_integrators_fu_min.toml", "--out", "{tmp}/o.toml", "--runs", "{tmp}/runs"]
words = ["integrator 1: fu_min_mhz: 1000000000000.0 disagrees with the 3.4023 that the sizing works out"]

[[case]]
number = "9"
args = ["size", "ota1", "--integrators", "{cases}/size_integrators_beta_50.toml", "--out", "{tmp}/o.toml", "--runs", "{tmp}/runs"]
words = ["integrator 1: beta_integration: must be at most 1, not 50.0"]

[[case]]
number = "10"
args = ["size", "ota1", "--integrators", "{cases}/size_integrators_linear_below_slewing.toml", "--out", "{tmp}/o.toml",
        "--runs", "{tmp}/runs"]
words = ["integrator 1: current_linear_ua: 2.0 uA is below current_slewing_ua = 2.52904 uA"]

[[case]]
number = "11"
args = ["size", "ota1", "--integrators", "{cases}/size_integrators_range_10.toml", "--out", "{tmp}/o.toml", "--runs", "{tmp}/runs"]
words = ["integrator 1: range_v: 10.0 V per side does not fit the 0.455 V per side"]

[[case]]
number = "12a"
tables = {width = nan}
args = ["tables-check", "--tables", "{tmp}/T", "--out", "{tmp}/check"]
words = ["T/nfet_01v8-tt-27C.npz: width: must be a finite number above 0, not nan um"]

[[case]]
number = "12b"
tables = {width = 0.0}
args = ["tables-check", "--tables", "{tmp}/T", "--out", "{tmp}/check"]
words = ["T/nfet_01v8-tt-27C.npz: width: must be a finite number above 0, not 0 um"]

[[case]]
number = "12c"
tables = {kit = "nokit"}
args = ["tables-check", "--tables", "{tmp}/T", "--out", "{tmp}/check"]
words = ["T/nfet_01v8-tt-27C.npz: kit: holds 'nokit', not the kit 'sky130A' that the command runs with"]

[[case]]
number = "12d"
tables = {kit = "nokit"}
args = ["size", "ota1", "--tables", "{tmp}/T", "--out", "{tmp}/o.toml", "--runs", "{tmp}/runs"]
words = ["T/nfet_01v8-tt-27C.npz: kit: holds 'nokit'"]

[[case]]
number = "13a"
args = ["tables-check", "--corner", "xx", "--out", "{tmp}/check"]
words = ["(command line): --corner: 'xx' is not one of tt, ss, ff, sf, fs"]

[[case]]
number = "13b"
args = ["tables-check", "--temperature", "nan", "--out", "{tmp}/check"]
words = ["(command line): --temperature: nan C is outside -55 C to 150 C"]

[[case]]
number = "14a"
write = {"T/notes.txt" = "no table here"}
args = ["size-check", "ota1", "--sizes", "{root}/design/ota1/sizes.toml", "--tables", "{tmp}/T", "--out", "{tmp}/check"]
words = ["T/nfet_01v8-tt--40C.npz: (file): does not exist; spuds tables writes it"]

[[case]]
number = "14b"
tables = {width = nan}
args = ["size-check", "ota1", "--sizes", "{root}/design/ota1/sizes.toml", "--tables", "{tmp}/T", "--out", "{tmp}/check"]
words = ["T/nfet_01v8-tt-27C.npz: width: must be a finite number above 0, not nan um"]

[[case]]
number = "14c"
tables = {cdd = "left out"}
args = ["size-check", "ota1", "--sizes", "{root}/design/ota1/sizes.toml", "--tables", "{tmp}/T", "--out", "{tmp}/check"]
words = ["T/nfet_01v8-tt-27C.npz: cdd: is missing, so the table is not complete"]

[[case]]
number = "14d"
tables = {width = 1.0}
args = ["size-check", "ota1", "--sizes", "{root}/design/ota1/sizes.toml", "--tables", "{tmp}/T", "--out", "{tmp}/check"]
words = ["T/nfet_01v8-tt-27C.npz: width: is 1 um, but the sizes give nfet_01v8 fingers of 2 um"]

# RUN FOLDERS THAT ARE FILES
[[case]]
number = "tables runs"
write = {"F/runs" = "a file"}
args = ["tables", "--short", "--out", "{tmp}/F"]
words = ["F/runs: --out: is a file, not a folder"]

[[case]]
number = "tables-check runs"
tables = {}
write = {"check/nfet_01v8-0" = "a file"}
args = ["tables-check", "--tables", "{tmp}/T", "--out", "{tmp}/check"]
words = ["check/nfet_01v8-0: --out: is a file, not a folder, so the run cannot be made in it"]

[[case]]
number = "size runs"
write = {"runs/passives-tt-nom" = "a file"}
args = ["size", "ota1", "--out", "{tmp}/o.toml", "--runs", "{tmp}/runs"]
words = ["runs/passives-tt-nom: --runs: is a file, not a folder, so the run cannot be made in it"]

[[case]]
number = "size runs itself"
write = {"runs" = "a file"}
args = ["size", "ota1", "--out", "{tmp}/o.toml", "--runs", "{tmp}/runs"]
words = ["runs: --runs: is a file, not a folder"]

[[case]]
number = "size-check runs"
write = {"check/passives-tt-nom" = "a file"}
args = ["size-check", "ota1", "--sizes", "{root}/design/ota1/sizes.toml", "--out", "{tmp}/check"]
words = ["check/passives-tt-nom: --out: is a file, not a folder, so the run cannot be made in it"]
