# Written by spuds refine ota1 --sampler tpe --seed 1 --span 1.3, 40 trials. Do not edit.
start = "@START@"
trials = 40
feasible = 6
runs = 412

[[candidate]]
trial = 7
current_ua = 5.2
folder = "@FOLDER@/trial-0007"
sizes = "@SIZES@"
halved_ugf_mhz = {"-0.05" = 2.91, "0.05" = 2.95}
halved_folder = "@FOLDER@/trial-0007/halved"

[[candidate]]
trial = 3
current_ua = 4.9
folder = "@FOLDER@/trial-0003"
sizes = "@SIZES@"
halved_ugf_mhz = {"-0.05" = 2.84, "0.05" = 2.88}
halved_folder = "@FOLDER@/trial-0003/halved"
