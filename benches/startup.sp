OTA1 bias start-up on a slow supply ramp

.include ../cells/ota1.spice
.include ota1_values.spice

* Defaults for standalone runs. signoff appends the corner's values after the deck, and the last .param wins.
.param vdd = 1.8
.param fclk = 1e6

.param dcm = 0
.param tramp = 10m
.param thold = 100u
.csparam t_stop = {tramp + thold}
.csparam t_from = {tramp + thold/2}
.csparam t_to = {tramp + 0.9*thold}

* SUPPLY AND REFERENCE
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vvcm vcm 0 pwl(0 0 {tramp} {vcm})

* OPERATING POINT
* The outputs are held at vcm and the sinks are off, so the tail current leaves through the output sources and
* no common-mode loop is needed. The clocks are held in phase 2.
xdut vdd 0 inp inn outp outn vcm vicm 0 vdd vdd 0 cmc ota1
voutp outp 0 pwl(0 0 {tramp} {vcm})
voutn outn 0 pwl(0 0 {tramp} {vcm})
vcmc cmc 0 0
binp inp 0 v = v(vicm) + {dcm}
binn inn 0 v = v(vicm) + {dcm}

.control
set noaskquit
tran 10u $&t_stop
meas tran supply_mean avg vdd#branch from=$&t_from to=$&t_to
* ngspice averages a window past the end of the run to zero, so a short run is refused here.
let last = time[length(time) - 1]
if last < $&t_to
  echo Error: the run ended before the hold, so the supply current was not measured
  quit 1
end
let supply_current_ua = -1e6*supply_mean
print supply_current_ua
.endc

.end
