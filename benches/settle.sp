OTA1 first-integrator settling and supply current

.include ../cells/ota1.spice
.include ota1_values.spice

* Defaults for standalone runs. signoff appends the corner's values after the deck, and the last .param wins.
.param vdd = 1.8
.param fclk = 1e6

.param dcm = 0
.func mimside(c) {sqrt(c/2e-15) - 0.15}

* TIMING
.param tp = {1/fs}
.param th = {tp/2}
.param tq = {tp/4} $ mid-phase time for level changes
.param tdel = {tnov/2} $ delay of the bottom-plate phases
.param tramp = 2u
.param nstart = 15 $ periods of start-up, Ci1 reset throughout
.param nlong = 5 $ whole periods added to phase 2 of a step period
.param nup = {nstart + 1} $ upward step period
.param nrest = {nup + nlong + 1} $ period in which Ci1 is reset again
.param ndown = {nrest + 2} $ downward step period
.param tstop = {(ndown + nlong + 1)*tp}
.param tfine = 5n $ step limit in each measured phase 2
.param tslow = 100n $ step limit in each long phase 2

* Phase 2 of a step period is held for nlong more periods, 5.49 us or 11.2 times the normal 490 ns, and the
* error is read where the normal phase 2 would have ended.
.csparam t_before_up = {nup*tp + th}
.csparam t_end_up = {nup*tp + tp - tnov + tedge/2}
.csparam t_final_up = {(nup + nlong + 1)*tp - tnov}
.csparam t_late_up = {(nup + nlong)*tp - tnov}
.csparam t_before_down = {ndown*tp + th}
.csparam t_end_down = {ndown*tp + tp - tnov + tedge/2}
.csparam t_final_down = {(ndown + nlong + 1)*tp - tnov}
.csparam t_late_down = {(ndown + nlong)*tp - tnov}
.csparam t_supply = {(nup - 10)*tp}
.csparam t_supply_end = {nup*tp}
.csparam t_stop = {tstop}

* The phase 2 before each step and the step's own run with the fine step limit, each from the end of phase 1
* to the end of its period.
.csparam t_fine = {tfine}
.csparam t_slow = {tslow}
.csparam t_phase = {th - tnov}
.csparam t_settle = {(nlong - 1)*tp - tnov} $ from the end of a step period to v1_late
.csparam t_pre_up = {(nup - 1)*tp + th}
.csparam t_pre_down = {(ndown - 1)*tp + th}
.csparam t_fine_pre_up = {(nup - 1)*tp + th - tnov}
.csparam t_coarse_pre_up = {nup*tp}
.csparam t_fine_up = {nup*tp + th - tnov}
.csparam t_coarse_up = {(nup + 1)*tp}
.csparam t_fine_pre_down = {(ndown - 1)*tp + th - tnov}
.csparam t_coarse_pre_down = {ndown*tp}
.csparam t_fine_down = {ndown*tp + th - tnov}
.csparam t_coarse_down = {(ndown + 1)*tp}
.csparam step = {v1step}

* SUPPLY AND REFERENCES
* Every level ramps with the supply so that no junction of the bench switches is forward biased at start-up.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vsw vsw 0 pwl(0 0 {tramp} {vdd})
vvcm vcm 0 pwl(0 0 {tramp} {vcm})

* CLOCKS
* Each clock is two bursts of pulses in series, with a gap where hold masks it in the first long phase 2,
* because every edge costs a cluster of time steps. The second long phase 2 is held to the end of the run.
.param twidth = {th - tnov - tedge}
.param nclock1 = {nup + 1} $ periods up to the upward step
.param tclock2 = {(nup + nlong)*tp} $ from the last period of the first long phase 2
.param nclock2 = {ndown - nup - nlong + 1} $ periods up to the downward step
vc1 c1 c1b pulse(0 1 0 {tedge} {tedge} {twidth} {tp} {nclock1})
vc1b c1b 0 pulse(0 1 {tclock2} {tedge} {tedge} {twidth} {tp} {nclock2})
vc1d c1d c1db pulse(0 1 {tdel} {tedge} {tedge} {twidth} {tp} {nclock1})
vc1db c1db 0 pulse(0 1 {tclock2 + tdel} {tedge} {tedge} {twidth} {tp} {nclock2})
vc2 c2 c2b pulse(0 1 {th} {tedge} {tedge} {twidth} {tp} {nclock1})
vc2b c2b 0 pulse(0 1 {tclock2 + th} {tedge} {tedge} {twidth} {tp} {nclock2})
vc2d c2d c2db pulse(0 1 {th + tdel} {tedge} {tedge} {twidth} {tp} {nclock1})
vc2db c2db 0 pulse(0 1 {tclock2 + th + tdel} {tedge} {tedge} {twidth} {tp} {nclock2})
vhold hold 0 pwl(0 0
+ {nup*tp + th + tq} 0 {nup*tp + th + tq + tedge} 1
+ {(nup + nlong)*tp + th + tq} 1 {(nup + nlong)*tp + th + tq + tedge} 0
+ {ndown*tp + th + tq} 0 {ndown*tp + th + tq + tedge} 1)
bphi1 phi1 0 v = v(vdd)*v(c1)*(1 - v(hold))
bphi1d phi1d 0 v = v(vdd)*v(c1d)*(1 - v(hold))
bphi2 phi2 0 v = v(vdd)*max(v(c2), v(hold))
bphi2d phi2d 0 v = v(vdd)*max(v(c2d), v(hold))
bphi1b phi1b 0 v = v(vdd) - v(phi1)
bphi1db phi1db 0 v = v(vdd) - v(phi1d)
bphi2b phi2b 0 v = v(vdd) - v(phi2)
bphi2db phi2db 0 v = v(vdd) - v(phi2d)

* PACING
* A slow tail must be integrated through the long phase 2, not damped away by steps of several hundred ns,
* and ngspice offers no step limit between tstep and a fiftieth of the run. While hold is high, the
* truncation-error control of these two capacitors, driven in quadrature at 2 MHz, keeps the steps below
* about 70 ns. The checks hold them to tslow.
.param fpace = 2meg
bpacesin pacesin 0 v = v(hold)*sin(2*pi*{fpace}*time)
cpacesin pacesin 0 1p
bpacecos pacecos 0 v = v(hold)*cos(2*pi*{fpace}*time)
cpacecos pacecos 0 1p

* SENSOR AND DAC
* The sensor sits at vcm - dcm and the DAC at vcm, each level held by the bench as 0, +1 or -1 times its swing.
* The sensor level changes in phase 2 and the DAC level in phase 1, each half a phase from any edge.
.param vins = {vpeak/2} $ sensor swing per side
.param vdacs = {vdac/2} $ DAC swing per side
.param tin_up = {nstart*tp - tq}
.param tdac_up = {nstart*tp + tq}
.param tin_rest = {nrest*tp - tq}
.param tdac_rest = {nrest*tp + tq}
.param tin_down = {(ndown - 1)*tp - tq}
.param tdac_down = {(ndown - 1)*tp + tq}
vin sensor 0 pwl(0 0 {tin_up} 0 {tin_up + tedge} 1 {tin_rest} 1 {tin_rest + tedge} 0 {tin_down} 0 {tin_down + tedge} -1)
vdacl dacl 0 pwl(0 0 {tdac_up} 0 {tdac_up + tedge} -1 {tdac_rest} -1 {tdac_rest + tedge} 0 {tdac_down} 0 {tdac_down + tedge} 1)
bvinp vinp 0 v = v(vcm) - {dcm} + {vins}*v(sensor)
bvinn vinn 0 v = v(vcm) - {dcm} - {vins}*v(sensor)
bvdacp vdacp 0 v = v(vcm) + {vdacs}*v(dacl)
bvdacn vdacn 0 v = v(vcm) - {vdacs}*v(dacl)

* Ci1 RESET
* The reset holds both inputs at their rest level, vicm + dcm through a buffer, and shorts the outputs together,
* so the two Ci1 carry equal charge. A short across each Ci1 would pull the inputs up to vcm and starve the PMOS
* pair, and vicm itself cannot drive 5 pF. The buffer is clamped at half the supply, because the top plates pump
* Cs1 dcm into vicm every period and, before the replica is biased, that pump latches vicm and the buffer at the rail.
vreset reset 0 pwl(0 1 {nstart*tp + tq} 1 {nstart*tp + tq + tedge} 0
+ {nrest*tp + tq} 0 {nrest*tp + tq + tedge} 1 {(ndown - 1)*tp + tq} 1 {(ndown - 1)*tp + tq + tedge} 0)
brest rest 0 v = min(v(vicm), v(vdd)/2) + {dcm}
sresetp inp rest reset 0 breset
sresetn inn rest reset 0 breset
sresetout outp outn reset 0 breset
.model breset sw vt=0.5 vh=0 ron=100 roff=1e12

* TRANSMISSION GATE
* Low-threshold devices, because at ss -40 C both halves of a plain nfet_01v8 and pfet_01v8 gate barely
* conduct near mid-supply, where the sensor and DAC levels sit, and the bottom plates then settle for
* longer than the OTA does.
.subckt tgate a b on off vsw
xn a on b 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xp a off b vsw sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
.ends tgate

* FIRST INTEGRATOR
xdut vdd 0 inp inn outp outn vcm vicm phi1 phi1b phi2 phi2b cmc ota1

xsbp1 vinp bp phi1d phi1db vsw tgate
xsbp2 vdacp bp phi2d phi2db vsw tgate
xstp1 vicm tp phi1 phi1b vsw tgate
xstp2 inn tp phi2 phi2b vsw tgate
xcsp tp bp sky130_fd_pr__cap_mim_m3_1 w={mimside(cs1)} l={mimside(cs1)}
xcip inn outp sky130_fd_pr__cap_mim_m3_1 w={mimside(ci1)} l={mimside(ci1)}

xsbn1 vinn bn phi1d phi1db vsw tgate
xsbn2 vdacn bn phi2d phi2db vsw tgate
xstn1 vicm tn phi1 phi1b vsw tgate
xstn2 inp tn phi2 phi2b vsw tgate
xcsn tn bn sky130_fd_pr__cap_mim_m3_1 w={mimside(cs1)} l={mimside(cs1)}
xcin inp outn sky130_fd_pr__cap_mim_m3_1 w={mimside(ci1)} l={mimside(ci1)}

* SECOND INTEGRATOR INPUT
evg2 vg2 0 vicm 0 1 $ its virtual ground
xs2bp1 outp b2p phi1d phi1db vsw tgate
xs2bp2 vcm b2p phi2d phi2db vsw tgate
xs2tp1 vg2 t2p phi1 phi1b vsw tgate
xs2tp2 vg2 t2p phi2 phi2b vsw tgate
xcs2p t2p b2p sky130_fd_pr__cap_mim_m3_1 w={mimside(cs2)} l={mimside(cs2)}
xcwp outp 0 sky130_fd_pr__cap_mim_m3_1 w={mimside(cw)} l={mimside(cw)}

xs2bn1 outn b2n phi1d phi1db vsw tgate
xs2bn2 vcm b2n phi2d phi2db vsw tgate
xs2tn1 vg2 t2n phi1 phi1b vsw tgate
xs2tn2 vg2 t2n phi2 phi2b vsw tgate
xcs2n t2n b2n sky130_fd_pr__cap_mim_m3_1 w={mimside(cs2)} l={mimside(cs2)}
xcwn outn 0 sky130_fd_pr__cap_mim_m3_1 w={mimside(cw)} l={mimside(cw)}

.control
set noaskquit

* STAGES
* ngspice takes its step limit afresh at every resume: tstep while nostepsizelimit is unset, and a fiftieth
* of the run while it is set. Each boundary toggles it. The 5 ns limit keeps the error figure within 1 % of
* a run at 1 ns and reltol 1e-5.
set nostepsizelimit
stop when time > $&t_fine_pre_up
tran $&t_fine $&t_stop
foreach boundary $&t_coarse_pre_up $&t_fine_up $&t_coarse_up $&t_fine_pre_down $&t_coarse_pre_down $&t_fine_down $&t_coarse_down $&t_stop
  delete all
  if $?nostepsizelimit
    unset nostepsizelimit
  else
    set nostepsizelimit
  end
  stop when time > $boundary
  resume
end
let v1 = v(outp) - v(outn)

* V1 AROUND EACH STEP
meas tran v1_before_up find v1 at=$&t_before_up
meas tran v1_end_up find v1 at=$&t_end_up
meas tran v1_late_up find v1 at=$&t_late_up
meas tran v1_final_up find v1 at=$&t_final_up
meas tran v1_before_down find v1 at=$&t_before_down
meas tran v1_end_down find v1 at=$&t_end_down
meas tran v1_late_down find v1 at=$&t_late_down
meas tran v1_final_down find v1 at=$&t_final_down
meas tran supply_mean avg vdd#branch from=$&t_supply to=$&t_supply_end

set found = 0
set found = ( $&v1_before_up $&v1_end_up $&v1_late_up $&v1_final_up $&v1_before_down $&v1_end_down $&v1_late_down $&v1_final_down $&supply_mean )
if $#found < 9
  echo Error: a measure failed, so no figure is printed
  quit 1
end

* CHECKS
* The measured phases 2 and the long phases 2 must have run with their step limits, the long phase 2 must
* have settled one period before its end, and each step must be the designed one.
let last = length(time) - 1
let steps = time[1,last] - time[0,last - 1]
let starts = time[0,last - 1]
foreach from $&t_pre_up $&t_before_up $&t_pre_down $&t_before_down
  if vecmax(steps*(starts ge $from and starts lt $from + $&t_phase)) > 1.001*$&t_fine
    echo Error: phase 2 from $from s ran with time steps above $&t_fine s, so the error figure is not resolved
    quit 1
  end
end
foreach from $&t_coarse_up $&t_coarse_down
  if vecmax(steps*(starts ge $from and starts lt $from + $&t_settle)) > $&t_slow
    echo Error: the long phase 2 from $from s ran with time steps above $&t_slow s, so its drift is not resolved
    quit 1
  end
end
let step_up = v1_final_up - v1_before_up
let step_down = v1_final_down - v1_before_down
let drift = abs(v1_final_up - v1_late_up)
if abs(v1_final_down - v1_late_down) > drift
  let drift = abs(v1_final_down - v1_late_down)
end
if drift > 1e-5*$&step
  echo Error: v1 still moves at the end of the long phase 2, so there is no final value to settle to
  quit 1
end
if step_up < 0.8*$&step or step_up > 1.2*$&step or step_down > -0.8*$&step or step_down < -1.2*$&step
  echo Error: the steps are not the designed $&step V, so the integrator does not integrate
  quit 1
end

* FIGURES
let error_up = 100*abs(v1_end_up - v1_final_up)/abs(step_up)
let error_down = 100*abs(v1_end_down - v1_final_down)/abs(step_down)
let settling_error_pct = error_up
if error_down > settling_error_pct
  let settling_error_pct = error_down
end
let supply_current_ua = -1e6*supply_mean
print settling_error_pct
print supply_current_ua
.endc

.end
