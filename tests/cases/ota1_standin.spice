* BEHAVIOURAL STAND-IN FOR OTA1
* The tests append their own .param lines, and the last one wins.
.param standin_gm = 20u $ per side, output current gm/2 (inp - inn)
.param standin_gmneg = {standin_gm} $ the same while inp is below inn
.param standin_rout = 100meg $ per side
.param standin_fp2 = 20meg $ second pole, CMFB switches in phase 2
.param standin_fp1 = 20meg $ second pole, CMFB switches in phase 1
.param standin_rin = 50k $ in series with each input, the only noise that matters
.param standin_rhigh = 1e15 $ from outp to the common mode while outp is above vcm + 0.1
.param standin_rlow = 1e15 $ from outn to the common mode while outn is above vcm + 0.1
.param standin_rmid = 1e15 $ from each output to the common mode while it is within 0.1 of vcm
.param standin_ipos = 1 $ output current limit while inp is above inn
.param standin_ineg = 1 $ output current limit while inp is below inn
.param standin_vicm = 0.5
.param standin_cmc = 0.6 $ cmc that puts the output common mode at vcm
.param standin_vbcm = {standin_cmc} $ vbcm, the level of cmc at which the CMFB rests with the outputs at vcm
.param standin_idd = 3u
.param standin_sense = 1 $ -1 inverts the gain

.subckt ota1 vdd vss inp inn outp outn vcm vicm phi1 phi1b phi2 phi2b cmc
.param cpole = 1n
.param twopi = 6.283185307179586

* SUPPLY AND INPUT LEVEL
isupply vdd vss {standin_idd}
vvicm vicm vss {standin_vicm}

* INPUT AND SECOND POLE
* ngspice takes an ideal switch as open in AC, so phase and level are chosen by behavioural sources,
* with smooth steps so that a transient can cross them.
rinp inp sensep {standin_rin}
rinn inn sensen {standin_rin}
ediff diff vss sensep sensen {standin_sense}
rpole1 diff pole1 {1/(twopi*standin_fp1*cpole)}
cpole1 pole1 vss {cpole}
rpole2 diff pole2 {1/(twopi*standin_fp2*cpole)}
cpole2 pole2 vss {cpole}
bpole pole vss v = v(pole1) + (v(pole2) - v(pole1))*v(phi2, vss)/({vdd})

* OUTPUT STAGE
* Transconductance and current limit may differ with the sign of the input, so the two step directions part.
bgp common outp i = v(pole) > 0 ? ({standin_ipos})*tanh(v(pole)*({standin_gm/(2*standin_ipos)})) : ({standin_ineg})*tanh(v(pole)*({standin_gmneg/(2*standin_ineg)}))
bgn outn common i = v(pole) > 0 ? ({standin_ipos})*tanh(v(pole)*({standin_gm/(2*standin_ipos)})) : ({standin_ineg})*tanh(v(pole)*({standin_gmneg/(2*standin_ineg)}))
routp outp common {standin_rout}
routn outn common {standin_rout}
bhigh outp common i = v(outp, common)*(1 + tanh((v(outp, vcm) - 0.1)/0.01))/({2*standin_rhigh})
blow outn common i = v(outn, common)*(1 + tanh((v(outn, vcm) - 0.1)/0.01))/({2*standin_rlow})
bmidp outp common i = v(outp, common)*(1 + tanh((v(outp, vcm) + 0.1)/0.01))*(1 + tanh((0.1 - v(outp, vcm))/0.01))/({4*standin_rmid})
bmidn outn common i = v(outn, common)*(1 + tanh((v(outn, vcm) + 0.1)/0.01))*(1 + tanh((0.1 - v(outn, vcm))/0.01))/({4*standin_rmid})

* COMMON MODE
rcmc cmc cmcrest 1g
vcmc cmcrest vss {standin_cmc}
vvbcm vbcm vss {standin_vbcm}
bcommon common vss v = v(vcm) - (v(cmc) - {standin_cmc})
.ends ota1
