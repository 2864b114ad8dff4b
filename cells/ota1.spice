* Written by spuds netlist ota1 from design/ota1/sizes.toml
.subckt ota1 vdd vss inp inn outp outn vcm vicm phi1 phi1b phi2 phi2b cmc
xrefn nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2
xrefk pb nb rs vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=32
xrefp1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4
xrefp2 nb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=4
xsup1 su nb sm vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1
xsup2 sm nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 nf=1
xsus su nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xsuk pb su nb vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xtail tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=32
xinp dn inp tail tail sky130_fd_pr__pfet_01v8 w=4 l=1 nf=8
xinn dp inn tail tail sky130_fd_pr__pfet_01v8 w=4 l=1 nf=8
xpcn outn vbpc dn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=32
xpcp outp vbpc dp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=32
xncn outn vbnc sn vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4
xncp outp vbnc sp vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4
xskn sn cmc vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8
xskp sp cmc vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8
xrpair vicm vicm sr sr sky130_fd_pr__pfet_01v8 w=1 l=1 nf=2
xrsk1 vicm nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
xrpcas vbpc vbpc pr vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=4
xrsk2 vbpc nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1
xncsrc vbnc pb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=2
xsinkb vbcm vbcm vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1
xrref_po1 rs rm vss sky130_fd_pr__res_xhigh_po_0p35 l=10.6
xrref_nd1 rm ref_nd_1 vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrref_nd2 ref_nd_1 ref_nd_2 vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrref_nd3 ref_nd_2 ref_nd_3 vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrref_nd4 ref_nd_3 ref_nd_4 vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrref_nd5 ref_nd_4 ref_nd_5 vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrref_nd6 ref_nd_5 ref_nd_6 vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrref_nd7 ref_nd_6 ref_nd_7 vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrref_nd8 ref_nd_7 ref_nd_8 vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrref_nd9 ref_nd_8 ref_nd_9 vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrref_nd10 ref_nd_9 ref_nd_10 vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrref_nd11 ref_nd_10 ref_nd_11 vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrref_nd12 ref_nd_11 ref_nd_12 vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrref_nd13 ref_nd_12 ref_nd_13 vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrref_nd14 ref_nd_13 ref_nd_14 vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrref_nd15 ref_nd_14 ref_nd_15 vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrref_nd16 ref_nd_15 vss vss sky130_fd_pr__res_generic_nd w=0.42 l=27
xrshift_tail1 vdd shift_tail_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_tail2 shift_tail_1 shift_tail_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_tail3 shift_tail_2 shift_tail_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_tail4 shift_tail_3 shift_tail_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_tail5 shift_tail_4 sr vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_pair1 sr shift_pair_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_pair2 shift_pair_1 shift_pair_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_pair3 shift_pair_2 shift_pair_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_pair4 shift_pair_3 shift_pair_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_pair5 shift_pair_4 shift_pair_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_pair6 shift_pair_5 shift_pair_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_pair7 shift_pair_6 pr vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_ncas1 vbnc shift_ncas_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_ncas2 shift_ncas_1 shift_ncas_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_ncas3 shift_ncas_2 shift_ncas_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_ncas4 shift_ncas_3 shift_ncas_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_ncas5 shift_ncas_4 shift_ncas_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_ncas6 shift_ncas_5 shift_ncas_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_ncas7 shift_ncas_6 shift_ncas_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_ncas8 shift_ncas_7 shift_ncas_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_ncas9 shift_ncas_8 shift_ncas_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xrshift_ncas10 shift_ncas_9 vbcm vss sky130_fd_pr__res_xhigh_po_0p35 l=15
xccp cmc outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xccn cmc outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp rbp rap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn rbn ran sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xs1pn rap phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xs1pp rap phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xs1nn ran phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xs1np ran phi1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xs2pn rbp phi1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xs2pp rbp phi1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xs2nn rbn phi1 vbcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xs2np rbn phi1b vbcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xs3pn rap phi2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xs3pp rap phi2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xs3nn ran phi2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xs3np ran phi2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xs4pn rbp phi2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xs4pp rbp phi2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xs4nn rbn phi2 cmc vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xs4np rbn phi2b cmc vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
.ends ota1
