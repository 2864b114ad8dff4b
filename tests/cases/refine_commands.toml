# Bad inputs, stops and doubled runs of spuds refine and spuds claim, lettered as in the design review's row of the
# probe. {tmp} is the test's own folder. copy takes files of the project, edits changes a copied file, and study
# makes a finished study of two stand-in trials at tt in {tmp}/R first, with every row holding. journal then replaces
# the last line of its study.log (cut, garbled, foreign) or the whole file (binary). candidates writes
# {tmp}/candidates.toml from claim_candidates.toml with its sizes in {tmp}, changed by the given (old, new) pairs.
#
# kind "refused" (the default) runs in the test's process: exit status 1, one line holding every word, and every
# file of {tmp} unchanged. The other kinds run the command line with tests/cases/spuds_planted_headroom.py in a
# process group of its own, with a stand-in ngspice, make and signoff on PATH:
# - interrupt: the stand-in sends SIGINT to the group, and the command must end with status 130 and one line;
# - restart: interrupt, then the same command with the stand-in that holds every row, which must run the trial
#   that the stop left unfinished again;
# - twice: the stand-in starts the same command again while the first holds its study, and the second is refused;
# - relative: a relative --out from {tmp}, and claim must read back every path that candidates.toml gives.

# SEEDS OUTSIDE NUMPY'S RANGE
[[case]]
letter = "A1"
copy = {"start.toml" = "tests/cases/refine_start.toml"}
args = ["refine", "ota1", "--workers", "2", "--corner", "tt", "--start", "{tmp}/start.toml", "--trials", "1", "--out", "{tmp}/R",
        "--seed", "4294967296"]
words = ["(command line): --seed: must be a whole number from 0 to 4294967295, not 4294967296"]

[[case]]
letter = "A2"
copy = {"start.toml" = "tests/cases/refine_start.toml"}
args = ["refine", "ota1", "--workers", "2", "--corner", "tt", "--start", "{tmp}/start.toml", "--trials", "1", "--out", "{tmp}/R",
        "--seed", "99999999999999999999"]
words = ["(command line): --seed: must be a whole number from 0 to 4294967295, not 99999999999999999999"]

[[case]]
letter = "B"
candidates = []
args = ["claim", "ota1", "--candidates", "{tmp}/candidates.toml", "--out", "{tmp}/C", "--claimed", "{tmp}/claimed.toml",
        "--seed", "99999999999999999999"]
words = ["(command line): --seed: must be a whole number from 0 to 4294967295, not 99999999999999999999"]

# STUDY JOURNALS THAT CANNOT GO ON
[[case]]
letter = "C1"
copy = {"start.toml" = "tests/cases/refine_start.toml"}
study = true
journal = "garbled"
args = ["refine", "ota1", "--workers", "2", "--corner", "tt", "--start", "{tmp}/start.toml", "--trials", "3", "--out", "{tmp}/R"]
words = ["R/ota1-tpe-seed1-span1.3/study.log: line", "is not a record of an Optuna journal", "give another --out"]

[[case]]
letter = "C2"
copy = {"start.toml" = "tests/cases/refine_start.toml"}
study = true
journal = "cut"
args = ["refine", "ota1", "--workers", "2", "--corner", "tt", "--start", "{tmp}/start.toml", "--trials", "3", "--out", "{tmp}/R"]
words = ["R/ota1-tpe-seed1-span1.3/study.log: line", "is cut short", "give another --out"]

[[case]]
letter = "C3"
copy = {"start.toml" = "tests/cases/refine_start.toml"}
study = true
journal = "foreign"
args = ["refine", "ota1", "--workers", "2", "--corner", "tt", "--start", "{tmp}/start.toml", "--trials", "3", "--out", "{tmp}/R"]
words = ["R/ota1-tpe-seed1-span1.3/study.log: line", "is not an operation of an Optuna journal", "give another --out"]

[[case]]
letter = "C4"
copy = {"start.toml" = "tests/cases/refine_start.toml"}
study = true
journal = "binary"
args = ["refine", "ota1", "--workers", "2", "--corner", "tt", "--start", "{tmp}/start.toml", "--trials", "3", "--out", "{tmp}/R"]
words = ["R/ota1-tpe-seed1-span1.3/study.log: (file): is not text, so no study can go on from it as an Optuna journal"]

# A STUDY OF OTHER OPTIONS
[[case]]
letter = "D1"
copy = {"start.toml" = "tests/cases/refine_start.toml", "other.toml" = "tests/cases/refine_start.toml"}
edits = {"other.toml" = [["[device.tail]\nmodel = \"pfet_01v8\"\nfingers = 31", "[device.tail]\nmodel = \"pfet_01v8\"\nfingers = 30"]]}
study = true
args = ["refine", "ota1", "--workers", "2", "--corner", "ff_hot", "--start", "{tmp}/other.toml", "--trials", "3", "--out", "{tmp}/R"]
words = ["R/ota1-tpe-seed1-span1.3/study.log: options.start: the study's 2 trials were judged with", "start.toml (sha256",
         "not", "other.toml (sha256", "give another --out"]

[[case]]
letter = "D2"
copy = {"start.toml" = "tests/cases/refine_start.toml"}
study = true
args = ["refine", "ota1", "--workers", "2", "--corner", "ff_hot", "--start", "{tmp}/start.toml", "--trials", "3", "--out", "{tmp}/R"]
words = ["R/ota1-tpe-seed1-span1.3/study.log: options.corners: the study's 2 trials were judged with ['tt'], not ['ff_hot']"]

[[case]]
letter = "D3"
copy = {"start.toml" = "tests/cases/refine_start.toml", "integrators.toml" = "design/integrators.toml"}
edits = {"integrators.toml" = [["# Written by", "# Copied from a file written by"]]}
study = true
args = ["refine", "ota1", "--workers", "2", "--corner", "tt", "--start", "{tmp}/start.toml", "--trials", "3", "--out", "{tmp}/R",
        "--integrators", "{tmp}/integrators.toml"]
words = ["R/ota1-tpe-seed1-span1.3/study.log: options.integrators: the study's 2 trials were judged with", "integrators.toml (sha256"]

# CTRL-C AND A RUN STARTED AGAIN
[[case]]
letter = "E1"
kind = "interrupt"
copy = {"start.toml" = "tests/cases/refine_start.toml"}
args = ["refine", "ota1", "--workers", "2", "--corner", "tt", "--start", "{tmp}/start.toml", "--trials", "2", "--out", "{tmp}/R"]
words = ["spuds: refine ota1: stopped by Ctrl-C in trial 0, with 0 of 2 trials finished; the same command goes on from",
         "R/ota1-tpe-seed1-span1.3, which runs trial 0 again with its sizes"]

[[case]]
letter = "E2"
kind = "interrupt"
headroom_interrupt = true
copy = {"start.toml" = "tests/cases/refine_start.toml"}
args = ["refine", "ota1", "--workers", "2", "--corner", "tt", "--start", "{tmp}/start.toml", "--trials", "2", "--out", "{tmp}/R"]
words = ["spuds: refine ota1: stopped by Ctrl-C in trial 0, with 0 of 2 trials finished"]

[[case]]
letter = "E3"
kind = "interrupt"
candidates = []
args = ["claim", "ota1", "--candidates", "{tmp}/candidates.toml", "--out", "{tmp}/C", "--claimed", "{tmp}/claimed.toml",
        "--workers", "2", "--rounds", "1"]
words = ["spuds: claim ota1: stopped by Ctrl-C in round 1, trial 3, at the stage ss_cold kit, 30 samples; the same command goes on from",
         "reading back the signoff runs that finished"]

[[case]]
letter = "F"
kind = "restart"
copy = {"start.toml" = "tests/cases/refine_start.toml"}
args = ["refine", "ota1", "--workers", "2", "--corner", "tt", "--start", "{tmp}/start.toml", "--trials", "2", "--out", "{tmp}/R"]
words = ["spuds: refine ota1: stopped by Ctrl-C in trial 0"]

# TWO RUNS AT ONCE
[[case]]
letter = "G"
kind = "twice"
copy = {"start.toml" = "tests/cases/refine_start.toml"}
args = ["refine", "ota1", "--workers", "2", "--corner", "tt", "--start", "{tmp}/start.toml", "--trials", "2", "--out", "{tmp}/R"]
words = ["R/ota1-tpe-seed1-span1.3: --out: is in use by process", "(spuds refine ota1 into", "a second run into it would corrupt it"]

# PATHS OF THE CANDIDATES FILE
[[case]]
letter = "H"
kind = "relative"
copy = {"start.toml" = "tests/cases/refine_start.toml"}
args = ["refine", "ota1", "--workers", "2", "--corner", "tt", "--start", "start.toml", "--trials", "2", "--out", "build/rel"]
words = []

# TABLES OF THE SATURATION STAGE
[[case]]
letter = "I1"
candidates = []
write = {"empty.npz" = ""}
args = ["claim", "ota1", "--candidates", "{tmp}/candidates.toml", "--out", "{tmp}/C", "--claimed", "{tmp}/claimed.toml",
        "--tables", "{tmp}/empty.npz"]
words = ["empty.npz: --tables: is a file, not a folder of gm/ID tables"]
real_tables = true

[[case]]
letter = "I2"
candidates = []
write = {"T/notes.txt" = "no table here"}
args = ["claim", "ota1", "--candidates", "{tmp}/candidates.toml", "--out", "{tmp}/C", "--claimed", "{tmp}/claimed.toml",
        "--tables", "{tmp}/T"]
words = ["T/nfet_01v8-tt--40C.npz: (file): does not exist; spuds tables writes it"]
real_tables = true

# RUN FOLDERS AMONG THE SOURCES
[[case]]
letter = "J1"
candidates = []
args = ["claim", "ota1", "--candidates", "{tmp}/candidates.toml", "--out", "{root}/design/claimrun", "--claimed", "{tmp}/claimed.toml"]
words = ["design/claimrun: --out: lies inside the project's own tree (design/claimrun), where the runs would be written among its sources"]

[[case]]
letter = "J2"
candidates = []
args = ["claim", "ota1", "--candidates", "{tmp}/candidates.toml", "--out", "{root}/tests/cases", "--claimed", "{tmp}/claimed.toml"]
words = ["tests/cases: --out: lies inside the project's own tree (tests/cases)"]

[[case]]
letter = "J3"
copy = {"start.toml" = "tests/cases/refine_start.toml"}
args = ["refine", "ota1", "--start", "{tmp}/start.toml", "--trials", "1", "--out", "{root}/design/refinerun"]
words = ["design/refinerun: --out: lies inside the project's own tree (design/refinerun)"]

# OUTPUTS AND FIELDS OF THE CLAIM
[[case]]
letter = "K1"
candidates = []
args = ["claim", "ota1", "--candidates", "{tmp}/candidates.toml", "--out", "{tmp}/C", "--claimed", "{tmp}/C/round-1/record.rst"]
words = ["C/round-1/record.rst: --claimed: lies inside --out", "where the claim writes its runs and records"]

[[case]]
letter = "K2"
candidates = [["halved_ugf_mhz = {\"-0.05\" = 2.84, \"0.05\" = 2.88}", "halved_ugf_mhz = {\"-0.05\" = \"2.84 MHz\", \"0.05\" = 2.88}"]]
args = ["claim", "ota1", "--candidates", "{tmp}/candidates.toml", "--out", "{tmp}/C", "--claimed", "{tmp}/claimed.toml"]
words = ["candidates.toml: candidate[1].halved_ugf_mhz.-0.05: must be a ugf above 0 MHz, not '2.84 MHz'"]

# THE INTEGRATOR FILE
[[case]]
letter = "L1"
copy = {"start.toml" = "tests/cases/refine_start.toml"}
args = ["refine", "ota1", "--start", "{tmp}/start.toml", "--trials", "1", "--out", "{tmp}/R", "--integrators", "{tmp}/none.toml"]
words = ["none.toml: (file): does not exist"]

[[case]]
letter = "L2"
candidates = []
args = ["claim", "ota1", "--candidates", "{tmp}/candidates.toml", "--out", "{tmp}/C", "--claimed", "{tmp}/claimed.toml",
        "--integrators", "{cases}/size_integrators_garbled.toml"]
words = ["size_integrators_garbled.toml: (file): is not TOML"]
