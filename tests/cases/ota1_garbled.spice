* OTA1 with a line ngspice cannot read
.subckt ota1 vdd vss inp inn outp outn vcm vicm phi1 phi1b phi2 phi2b cmc
xrefp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=11 l=2 nf=22
xinp dn inp tail tail sky130_fd_pr__pfet_01v8 w=4 l=1 nf=8
xinn dp inn tail tail sky130_fd_pr__pfet_01v8 w=4 l=1 nf=8
xpcn outn vbpc dn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=32
xpcp outp vbpc dp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=32
xncn outn vbnc sn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
xncp outp vbnc sp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2
xskn sn cmc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4
xskp sp cmc vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4
rbias pb
.ends ota1
