[[integrator]]
index = 1
beta_integration = 0.78 0.79
