* OTA1 without its tail device
.subckt ota1 vdd vss inp inn outp outn vcm vicm phi1 phi1b phi2 phi2b cmc
xrefp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4
xinp dn inp tail tail sky130_fd_pr__pfet_01v8 w=4 l=1 nf=8
.ends ota1
