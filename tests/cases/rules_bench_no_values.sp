OTA1 bench without the bench values

.include ../cells/ota1.spice

.control
op
.endc

.end
