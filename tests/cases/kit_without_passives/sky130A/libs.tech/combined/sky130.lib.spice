* process section with no resistor or capacitor parameters
.lib ss
.include parameters_fet_ss.spice
.endl ss
