.include /pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include cells.spice
vdd vdd 0 1.71
.control
op
.endc
.end
