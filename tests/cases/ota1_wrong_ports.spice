* OTA1 with its ports in the wrong order
.subckt ota1 vdd vss inn inp outp outn vcm vicm phi1 phi1b phi2 phi2b cmc
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=22
.ends ota1
