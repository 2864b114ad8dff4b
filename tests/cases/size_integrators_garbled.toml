[loop]
order = 2
fs_hz = 1e+06

[[integrator]]
index = 1
cs_pf = 0.5
ci_pf = 2.0 pF
cin_pf = 0.05
