# A table of two points on every axis, for refusals that come before any lookup.
# Every quantity is 1 and every noise density 1e-20.
generator = "spuds tables"
device = "nfet_01v8"
corner = "tt"
kit = "sky130A"
temperature = 27.0
width = 1.0
l = [0.5, 1.0]
vgs = [0.0, 1.8]
vds = [0.05, 1.8]
vsb = [0.0, 1.2]
noise_vgs = [0.0, 1.8]
noise_vds = [0.1, 1.8]
noise_vsb = [0.0, 1.2]
