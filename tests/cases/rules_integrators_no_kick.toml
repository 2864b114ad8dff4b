[[integrator]]
index = 1
beta_integration = 0.784314
beta_sampling = 0.97561
load_integration_pf = 0.581373
load_sampling_pf = 0.39878
step_v = 0.225
settle_time_ns = 490.0
