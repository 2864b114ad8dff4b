OTA1 open-loop gain and phase margin

.include ../cells/ota1.spice
.include ota1_values.spice

* Defaults for standalone runs. signoff appends the corner's values after the deck, and the last .param wins.
.param vdd = 1.8
.param fclk = 1e6

.param dcm = 0
.param phase = 2 $ CMFB switches and load of this phase
.param level = 0 $ output held at vcm + level*v1range per side
.func mimside(c) {sqrt(c/2e-15) - 0.15}

* OPERATING POINT
* Found by ramping the supplies (source stepping) and never by gmin stepping. Under mismatch a gmin step can put
* more than about 180 V across one res_xhigh_po segment, where the kit's voltage coefficient turns the body
* resistance negative. The search then settles where only gmin holds the segment's nodes, and runs away once
* gmin is removed (ngspice: out of range for ^ in brbody).
* The last step of the ramp meets the default reltol before the outputs have settled, which moves the gain at the
* ends of the output range by up to 0.06 dB, so reltol is ten times tighter.
.options noopiter gminsteps=0 reltol=1e-4

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* CMFB PHASE
vphi1 phi1 0 {(2 - phase)*vdd}
vphi1b phi1b 0 {(phase - 1)*vdd}
vphi2 phi2 0 {(phase - 1)*vdd}
vphi2b phi2b 0 {(2 - phase)*vdd}

xdut vdd 0 inp inn outp outn vcm vicm phi1 phi1b phi2 phi2b cmc ota1

* COMMON-MODE SERVO
* Both DC loops are bounded by tanh so that early Newton steps cannot drive the kit's resistor bodies out of range.
* The servo output is scaled by the vdd node, not the parameter, so that it ramps with the supplies.
bservo servo 0 v = 0.5*v(vdd)*(1 + tanh(1e3*(v(outp) + v(outn) - 2*v(vcm))/{vdd}))
lservo servo cmc 1g

* DIFFERENTIAL DC FEEDBACK
bfbp fbp 0 v = v(vicm) + {dcm} - 0.25*tanh(v(outp) - v(outn) - ({2*level*v1range}))
bfbn fbn 0 v = v(vicm) + {dcm} + 0.25*tanh(v(outp) - v(outn) - ({2*level*v1range}))
lfbp fbp inp 1g
lfbn fbn inn 1g

* AC INJECTION
* Larger coupling capacitors leave the AC solution short of precision above 1 MHz.
vac ac 0 dc 0 ac 1
eacp acp 0 ac 0 0.5
eacn acn 0 ac 0 -0.5
cacp acp inp 1u
cacn acn inn 1u

* LOAD
* The load of the other phase is bootstrapped by a follower on its bottom plate, so it carries no current.
* The 1 Tohm resistors only give the series nodes a DC path.
xcip outp xp sky130_fd_pr__cap_mim_m3_1 w={mimside(ci1)} l={mimside(ci1)}
xcinp xp 0 sky130_fd_pr__cap_mim_m3_1 w={mimside(cin)} l={mimside(cin)}
xcsp xp bsp sky130_fd_pr__cap_mim_m3_1 w={mimside(cs1)} l={mimside(cs1)}
xcs2p outp b2p sky130_fd_pr__cap_mim_m3_1 w={mimside(cs2)} l={mimside(cs2)}
xcwp outp 0 sky130_fd_pr__cap_mim_m3_1 w={mimside(cw)} l={mimside(cw)}
esp bsp 0 xp 0 {2 - phase}
es2p b2p 0 outp 0 {phase - 1}
rxp xp 0 1t noisy=0

xcin outn xn sky130_fd_pr__cap_mim_m3_1 w={mimside(ci1)} l={mimside(ci1)}
xcinn xn 0 sky130_fd_pr__cap_mim_m3_1 w={mimside(cin)} l={mimside(cin)}
xcsn xn bsn sky130_fd_pr__cap_mim_m3_1 w={mimside(cs1)} l={mimside(cs1)}
xcs2n outn b2n sky130_fd_pr__cap_mim_m3_1 w={mimside(cs2)} l={mimside(cs2)}
xcwn outn 0 sky130_fd_pr__cap_mim_m3_1 w={mimside(cw)} l={mimside(cw)}
esn bsn 0 xn 0 {2 - phase}
es2n b2n 0 outn 0 {phase - 1}
rxn xn 0 1t noisy=0

.control
set noaskquit

* INTEGRATION PHASE, OUTPUT AT VCM
ac dec 50 1 1g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac gain_mid find gain_db at=1
meas ac phase_low find phase_deg at=1
meas ac ugf_phase2 when gain_db=0
meas ac phase_phase2 find phase_deg when gain_db=0
if abs(phase_low) > 90
  echo Error: the open-loop gain is inverted at 1 Hz
  quit 1
end
set gain_mid = $&gain_mid
set ugf = $&ugf_phase2
set phase2 = $&phase_phase2

* OUTPUT AT THE RANGE ENDS
alterparam level = 1
reset
ac dec 1 1 10
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac gain_high find gain_db at=1
set gain_high = $&gain_high

alterparam level = -1
reset
ac dec 1 1 10
let gain_db = db((v(outp) - v(outn))/(v(inp) - v(inn)))
meas ac gain_low find gain_db at=1
set gain_low = $&gain_low

* SAMPLING PHASE
alterparam level = 0
alterparam phase = 1
reset
ac dec 50 1 1g
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_db = db(gain)
let phase_deg = 180/pi*cph(gain)
meas ac ugf_phase1 when gain_db=0
meas ac phase_phase1 find phase_deg when gain_db=0
set phase1 = $&phase_phase1

* FIGURES
if $?gain_mid and $?gain_high and $?gain_low and $?ugf and $?phase2 and $?phase1
  let dc_gain_db = $gain_mid
  if $gain_high < dc_gain_db
    let dc_gain_db = $gain_high
  end
  if $gain_low < dc_gain_db
    let dc_gain_db = $gain_low
  end
  let ugf_mhz = $ugf/1e6
  let phase_margin_deg = 180 + $phase2
  if 180 + $phase1 < phase_margin_deg
    let phase_margin_deg = 180 + $phase1
  end
  print dc_gain_db
  print ugf_mhz
  print phase_margin_deg
else
  echo Error: a measure failed, so no figure is printed
  quit 1
end
.endc

.end
