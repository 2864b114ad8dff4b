* run at ss, 1.71 V, 125 C, res high, cap high
.include /pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include cells.spice
vdd vdd 0 1.71
.control
op
.endc
.end
