OTA1 input-referred noise

.include ../cells/ota1.spice
.include ota1_values.spice

* Defaults for standalone runs. signoff appends the corner's values after the deck, and the last .param wins.
.param vdd = 1.8
.param fclk = 1e6

.param dcm = 0
.param phase = 2 $ CMFB switches and load of this phase
.param level = 0 $ outputs held at level*v1range a side about the common mode where the CMFB rests
.func mimside(c) {sqrt(c/2e-15) - 0.15}
.csparam fband = {fs/(2*osr)}

* OPERATING POINT
* Found by ramping the supplies (source stepping) and never by gmin stepping. Under mismatch a gmin step can put
* more than about 180 V across one res_xhigh_po segment, where the kit's voltage coefficient turns the body
* resistance negative. The search then settles where only gmin holds the segment's nodes, and runs away once
* gmin is removed (ngspice: out of range for ^ in brbody).
* The last step of the ramp meets the default reltol before the outputs have settled, which moves the gain at the
* ends of the output range by up to 0.06 dB, so reltol is ten times tighter.
.options noopiter gminsteps=0 reltol=1e-4
* The ramp crosses a fold where the bias reference starts (about a fifth of the supplies at tt, a third at ss_cold),
* and the step across it converges only where Newton's method lands on the far side. The output pins below make that
* landing likely, and itl2 gives each step 2000 Newton iterations: with pins a hundred times weaker, 12 of 78
* schematic runs failed at the default, and all 12 found their operating points at 400. With the servo on the CMFB's
* rest, 3 of 57 schematic runs at the crossings failed at 400 (sf at -40 C and 1.71 V), and all 3 passed at 2000.
.options itl2=2000

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}

* SOURCE RAMP
* Source stepping scales this source with the supplies but leaves the B sources alone, so v(ramp) tells them how far
* the ramp has come. It is 1 at the operating point and carries no AC.
vramp ramp 0 1

* CMFB PHASE
vphi1 phi1 0 {(2 - phase)*vdd}
vphi1b phi1b 0 {(phase - 1)*vdd}
vphi2 phi2 0 {(phase - 1)*vdd}
vphi2b phi2b 0 {(2 - phase)*vdd}

xdut vdd 0 inp inn outp outn vcm vicm phi1 phi1b phi2 phi2b cmc ota1

* COMMON-MODE SERVO
* It holds the outputs where the switched-capacitor CMFB rests. In phase 1 each Cr is charged to vcm - vbcm, and in
* phase 2 it shares its charge with Cc, so in steady state the outputs' mean less cmc equals vcm - vbcm. The servo
* drives cmc to that balance, with vbcm probed in the block (labelled in the layout). The charge that the switches
* inject is not counted. The term cmc - vbcm comes in with the supply ramp, as the output pins below go out, because
* with it whole from the start the schematic at ss_cold lost the operating point of the lower range end.
* Both DC loops are bounded by tanh so that early Newton steps cannot drive the kit's resistor bodies out of range.
* The servo output is scaled by the vdd node, not the parameter, so that it ramps with the supplies.
bservo servo 0 v = 0.5*v(vdd)*(1 + tanh(1e3*(v(outp) + v(outn) - 2*v(vcm) - 2*v(ramp)*(v(cmc) - v(xdut.vbcm)))/{vdd}))
lservo servo cmc 1g

* DIFFERENTIAL DC FEEDBACK
bfbp fbp 0 v = v(vicm) + {dcm} - 0.25*tanh(v(outp) - v(outn) - ({2*level*v1range}))
bfbn fbn 0 v = v(vicm) + {dcm} + 0.25*tanh(v(outp) - v(outn) - ({2*level*v1range}))
lfbp fbp inp 1g
lfbn fbn inn 1g

* OUTPUT PINS
* The servos hold the high-impedance outputs only once the bias has started. While the supplies ramp, 1 kohm pins hold
* each output at its target: without them 14 of 60 schematic runs over the corners and dcm found no operating point,
* with them all 207 runs of schematic and layout did. They fade out with 1 - v(ramp), so at the operating point they
* carry no current and load nothing in the AC analysis.
bpinp outp 0 i = 1e-3*(1 - v(ramp))*(v(outp) - v(vcm) - {level*v1range}*v(ramp))
bpinn outn 0 i = 1e-3*(1 - v(ramp))*(v(outn) - v(vcm) + {level*v1range}*v(ramp))

* AC INJECTION
* Larger coupling capacitors leave the AC solution short of precision above 1 MHz.
vac ac 0 dc 0 ac 1
eacp acp 0 ac 0 0.5
eacn acn 0 ac 0 -0.5
cacp acp inp 1u
cacn acn inn 1u

* OPERATING POINT CHECK
* An AC analysis keeps no DC node voltages, so these two copy the output errors of its operating point into its
* result: v(ac) is 0 at DC and 1 in the AC analysis. The differential servo swings only 0.25 V, and under mismatch it
* leaves the differential output up to 25 mV from its target (120 extracted samples), so that check allows 0.2 V.
bcmerror cmerror 0 v = 0.5*(v(outp) + v(outn) - 2*v(cmc) - 2*v(vcm) + 2*v(xdut.vbcm))*v(ac)
bvderror vderror 0 v = (v(outp) - v(outn) - {2*level*v1range})*v(ac)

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

* ngspice integrates each device in log-log steps and returns NaN when one sees no gain to the output, as the
* symmetric bias branches do at a nominal corner. The input spectrum is integrated here instead, with trapezoids on
* 1 Hz steps that end exactly at the band edge.
noise v(outp,outn) vac lin 3897 10 $&fband
setplot noise1
let band_power = integ(inoise_spectrum^2)
let input_noise_uvrms = 1e6*sqrt(band_power[length(band_power) - 1])
print input_noise_uvrms
.endc

.end
