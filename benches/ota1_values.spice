* CLOCK
.param fs = {fclk}
.param osr = 128
.param tnov = 10n $ non-overlap of the two phases
.param tedge = 1n

* LEVELS
.param fullscale = 0.6 $ differential
.param vdac = {fullscale} $ DAC level, differential
.param vpeak = {fullscale/2} $ sensor peak at -6 dBFS, differential
.param vcm = 0.66 $ middle of the output range left at 1.71 V and 125 C (top) and ss_cold (bottom)

* FIRST INTEGRATOR
.param a1 = 0.25
.param b1 = 0.25
.param cs1 = 0.5p $ per side, as every capacitor here
.param ci1 = 2.0p
.param cin = 0.05p $ OTA1 input, estimate
.param cw = 0.05p $ wiring, estimate
.param v1range = 0.225 $ per side
.param v1step = {a1*(vpeak + vdac)} $ largest step, differential

* SECOND INTEGRATOR
.param cs2 = 0.25p
.param cdac2 = 0.125p
.param ci2 = 0.5p
