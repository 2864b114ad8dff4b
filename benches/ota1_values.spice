* Written by spuds netlist ota1 from design/integrators.toml and design/ota1/sizes.toml. Do not edit.

* CLOCK
.param fs = {fclk}
.param osr = 128
.param tnov = 10n $ non-overlap of the two phases
.param tedge = 1n

* LEVELS
.param fullscale = 0.6 $ differential
.param vdac = 0.6 $ DAC level, differential
.param vpeak = 0.3 $ sensor peak, differential
.param vcm = 0.66

* FIRST INTEGRATOR
.param a1 = 0.25
.param b1 = 0.25
.param cs1 = 0.5p $ per side, as every capacitor here
.param ci1 = 2p
.param cin = 0.05p $ OTA1 input, estimate
.param cw = 0.05p $ wiring, estimate
.param v1range = 0.225 $ per side
.param v1step = 0.225 $ largest step, differential

* SECOND INTEGRATOR
.param cs2 = 0.25p
.param cdac2 = 0.125p
.param ci2 = 0.5p
