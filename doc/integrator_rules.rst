Integrator rules
================

Each integrator of the loop is a delaying switched-capacitor integrator. In phase 1 its input capacitor Cs samples the sensor (or the previous state) against vicm, and in phase 2 its bottom plate moves to the DAC level and the charge passes into Ci. The first integrator shares Cs1 between the sensor and the DAC (a1 = b1), while the second has its own Cdac2. `spuds spec` reads the coefficients, clock, levels and capacitor estimates from design/modulator.toml and writes design/integrators.toml. `spuds netlist ota1` then writes benches/ota1_values.spice from that file and the output common mode in design/ota1/sizes.toml. CI writes both files again and requires them to equal the committed ones.

This note derives the two rules that set the OTA's speed and current, gives the numbers for the default loop, and compares them once with a transistor-level transient of OTA1. Every figure below is from `spuds spec` on design/modulator.toml at commit 63bfb23, unless another run is named.

Loop
----

The default loop has a1 = b1 = 0.25, a2 = 0.5 and b2 = 0.25, a one-bit quantizer, fs = 1 MHz and OSR 128, so the band ends at 3.906 kHz. The quantizer's gain k is free, and `spuds spec` takes the k at which every NTF pole sits at the origin, by least squares on the coefficients of D - kP = 1 (D and P are the loop filter's denominator and DAC numerator in powers of 1/z). For the default loop k = 8 with no residual, and the impulse response of the linearised loop from the quantizer error is 1, -2, 1, 0, 0, ..., so NTF = (1 - 1/z)^2 and STF = 1/z^2 (tests/test_loop.py).

The behavioural model (spuds/loop.py) runs the loop for 65,536 periods from small random states drawn with seed 1, driven by a sine of 0.3 V peak (-6 dBFS of the 0.6 V differential full scale) at 1.297 kHz, which is the odd FFT bin 85. Each stage can carry the finite-gain errors of eq. 5.23 and the settling error of eq. 5.25 of the Ocampo dissertation (section 5.6.3), so the sqnr bench can later feed it the corner's figures. With ideal integrators:

=====================================  ==========  ============
figure                                 first       second
=====================================  ==========  ============
largest state, per side                0.204 V     0.155 V
output range (plus 10 %, up to 5 mV)   0.225 V     0.175 V
largest step, differential             0.225 V     0.354 V
=====================================  ==========  ============

The in-band SQNR is 85.3 dB. The textbook formula for an ideal second-order loop, with a white quantization error of step^2/12 and a step of twice the DAC level, gives 88.2 dB. The one-bit loop falls short of the linear model because the signal sets its quantizer gain, and the test accepts 4.5 dB below and 1 dB above the formula. The same bitstream read at OSR 32 and 256 grows by 43.8 dB over the three octaves, against 45 dB for the second-order slope.

Feedback factors and loads
--------------------------

In phase 2 the OTA sees Ci in series with Cs and its own input capacitance Cin, plus the CMFB capacitors Cc and Cr and the wiring Cw. In phase 1 only Cin hangs on the input, the next integrator's Cs samples the output, and Cr is away being refreshed. The estimates are Cin = Cc = Cr = Cw = 0.05 pF a side, and 0.02 pF for the comparator on the second integrator. At cap high the MIM capacitors (Cs, Ci, Cdac, Cc, Cr) are 1.13 times their typical value (the kit's camimc and cpmimc for the benches' squares of 0.5 pF to 2 pF), while Cin and Cw are kept.

.. list-table::
   :header-rows: 1
   :widths: 28 40 16 16

   * - quantity
     - formula
     - first
     - second
   * - Cs, Cdac, Ci per side
     - Ci = Cs/a, Cdac = b Ci
     - 0.5, 0.5 (shared), 2 pF
     - 0.25, 0.125, 0.5 pF
   * - beta, phase 2
     - Ci/(Ci + Cs + Cdac + Cin)
     - 0.784
     - 0.541
   * - beta, phase 1
     - Ci/(Ci + Cin)
     - 0.976
     - 0.909
   * - load CL, phase 2
     - Ci(Cs + Cdac + Cin)/(Ci + Cs + Cdac + Cin) + Cc + Cr + Cw
     - 0.581 pF
     - 0.400 pF
   * - load, phase 1
     - Ci Cin/(Ci + Cin) + Cc + Cw + the next Cs
     - 0.399 pF
     - 0.165 pF
   * - loads at cap high, phase 2 and phase 1
     - MIM capacitors times 1.13
     - 0.646, 0.438 pF
     - 0.441, 0.172 pF
   * - jump ratio k (below)
     - Ci^2/((Cs + Cdac + Cin)(Ci + Co) + Ci Co)
     - 2.70
     - 0.68

For a shared Cs the sum Cs + Cdac counts the one capacitor once.

Unity-gain frequency
--------------------

With a single-pole OTA of transconductance gm the integrator settles with tau = CL/(beta gm) = 1/(2 pi beta fu), where fu = gm/(2 pi CL) is the OTA's unity-gain frequency into the phase-2 load. Eq. 5.25 of the Ocampo dissertation writes the settling loss as exp(-2 pi fu beta Ts) of the step.

That form leaves out what happens when phase 2 begins. The bottom plate of Cs moves by dV, and before the OTA can answer, the charge is shared through Ci, so the output first jumps the wrong way. Charge conservation at the virtual ground X and at the output Y, with Co the load on Y beside Ci (Cc + Cr + Cw in phase 2), gives

- X: Cs (dX - dV) + Cin dX + Ci (dX - dY) = 0
- Y: Ci (dY - dX) + Co dY = 0

so the output jumps by Cs Ci dV/((Cs + Cin)(Ci + Co) + Ci Co), while its final step is Cs dV/Ci the other way. The jump is k = Ci^2/((Cs + Cin)(Ci + Co) + Ci Co) times the step, 2.70 for the first integrator, because Ci is four times Cs and Co is small. The output then starts 1 + k steps from its final value, and linear settling leaves an error of (1 + k) exp(-t/tau) of the step.

With the settling error e = 0.1 % and t = T/2 less the non-overlap (490 ns), the rule is::

    fu_min = ln((1 + k)/e) / (2 pi beta t)

=================  ==========  ===========  ==========
figure             first       second       note
=================  ==========  ===========  ==========
fu_min             3.40 MHz    4.46 MHz     with the jump
fu_min, k = 0      2.86 MHz    4.15 MHz     eq. 5.25 alone
4 fs               4 MHz       4 MHz        printed beside it
=================  ==========  ===========  ==========

The "about four times fs" that the Ocampo dissertation reaches (section 5.6.3 and its OTA design in section 6.3) was drawn for a resonator loop with beta near 0.48. For OTA1, with beta = 0.784, the 4 MHz row of the specification clears fu_min by 18 %, and the remaining time goes to slewing. The second integrator's lower beta and larger step put its fu_min above 4 fs, so its OTA is sized for 4.46 MHz. The currents below are taken at fu_target, the larger of fu_min and 4 fs.

Slewing and the tail current
----------------------------

A differential step slews at I/CL, because each side's current swings by I/2 about its rest value into the load of one side. The output must travel (1 + k) times the step dVo. Two discrete-time bounds follow:

- The OTA never slews if I/CL is at least the largest slope of the linear response, (1 + k) dVo/tau, so I_linear = CL (1 + k) dVo/tau.
- With slewing allowed, the output slews until its distance to the final value is SR tau, then settles linearly, so t_settle = (1 + k) dVo/SR - tau + tau ln(SR tau/(e dVo)). The least current I_slewing = CL SR is where t_settle equals t.

The Ghent thesis (section 5.1.3, eq. 5.9) bounds the current of a continuous-time integrator c/s driven by a sine of amplitude Ain by Imin = CL Ain c. For a discrete-time integrator c = a fs and Ain is the input's peak (0.3 V for the first integrator, the first state's 0.408 V for the second).

==============================  ==========  ==========
current at fu_target            first       second
==============================  ==========  ==========
I_linear (never slews)          9.54 uA     3.59 uA
I_slewing (slews, settles)      2.53 uA     3.59 uA
CL Ain c (eq. 5.9)              0.044 uA    0.082 uA
==============================  ==========  ==========

The continuous-time bound is 58 to 220 times too low for the first integrator, because a discrete-time integrator receives its whole step at once, and the jump then nearly quadruples the distance. Without the jump the two bounds would read 2.58 uA and 0.47 uA at 4 MHz, so the jump raises the slewing bound by a factor of 5.3. At its fu_min the second integrator has no time left to slew, so its two bounds meet. OTA1 carries 3.82 uA in its tail at tt (OTA1 operating point), between the two bounds, so it slews on the largest step and settles in the linear part, as the comparison below shows.

Finite gain
-----------

Eq. 5.23 of the Ocampo dissertation gives a delaying integrator with OTA gain A the transfer (Cs/Ci) epsilon_n z^-1/(1 - epsilon_d z^-1), with epsilon_n = A beta/(1 + A beta) and epsilon_d = beta (1 + A)/(1 + A beta). In the loop the pole error 1 - epsilon_d = (1 - beta)/(1 + A beta) moves an NTF zero from 1 to epsilon_d, and the gain error 1 - epsilon_n moves the NTF's poles. `spuds spec` computes the NTF of the loop with one integrator at a time on eq. 5.23 (quantizer gain held at 8) and takes the least A for which the in-band quantization noise rises by 0.1 dB.

For the first integrator the rise has a closed form. With delta = (1 - beta)/(1 + A beta) and gamma = 1/(1 + A beta), the moved zero turns the squared magnitude of 1 - (1 - delta)/z into delta^2 + (1 - delta) omega^2, and the NTF's denominator at DC becomes 1 + 2 delta - gamma, so::

    rise = [1 - delta + (5/3)(delta/omega_B)^2] / (1 + 2 delta - gamma)^2

with omega_B = pi/OSR. It gives 122.8 against the numerical 122.8 (tests/test_spec.py).

==================================  ===========  ===========
figure                              first        second
==================================  ===========  ===========
least gain, 0.1 dB noise rise       41.8 dB      51.1 dB
gain error 1 - epsilon_n there      1.03 %       0.51 %
pole error 1 - epsilon_d there      0.22 %       0.23 %
==================================  ===========  ===========

The specification asks 60 dB of OTA1, 18 dB above this bound. The Ocampo dissertation advises about 60 dB because eq. 5.23 ignores the gain's drop across the output range, which the dc_gain row covers by taking the least of vcm and both range ends.

Noise
-----

Cs and the DAC capacitor each sample once a period on each side, which gives 2 kT/Cs (1 + Cdac/Cs) of differential noise a sample at the integrator's input, white up to fs/2. Referred to the modulator input through the loop, the first integrator's noise passes like the sensor and keeps 1/OSR of it in band, 4 kT/(Cs1 OSR) = 16.1 uVrms at 27 C, or 82.4 dB against the -6 dBFS sine. The second integrator's noise is shaped once by the loop and adds 1.1 uVrms. Together they give 16.1 uVrms and 82.4 dB.

Comparison with a transistor-level transient
--------------------------------------------

`spuds rules ota1` (`make rules`) runs settle.sp, ac.sp and the operating point at tt on the schematic, cells/ota1.spice, each in its own folder with one ngspice thread. It writes v1 of settle.sp's two steps, measures them, and compares each figure with the rules above, fed with the ugf that ac.sp measures into the phase-2 load and the tail current of the operating point. tests/test_rules.py runs the same comparison in CI and requires every ratio within 15 %. The figures below are from `make rules` on commit 63bfb23 (ugf 6.60 MHz, tail 3.82 uA).

===========  ===========  ==========  =====  ============================================
figure       measured     predicted   ratio  prediction
===========  ===========  ==========  =====  ============================================
jump         2.76 steps   2.70        1.02   k from the capacitors
slew rate    6.68 V/us    6.57 V/us   1.02   I_tail/CL, 3.82 uA into 0.581 pF
tau          28.0 ns      30.7 ns     0.91   1/(2 pi beta fu), beta 0.784, fu 6.60 MHz
settling     301 ns       305 ns      0.99   t_settle to 0.1 % of the 0.225 V step
===========  ===========  ==========  =====  ============================================

The downward step gives the same figures within 0.1 %. The output jumps the wrong way within 8 ns of the phase-2 edge, slews, and then settles with one time constant, which reads 28.0 ns to 28.1 ns for every fit window tried between 3 % and 0.03 % of the step. The time constant is 9 % shorter than the formula's. A likely cause, not checked by a run, is that ac.sp loads the output with the 0.05 pF estimate of Cin on top of the OTA's own input capacitance, while the closed loop has only the latter, so its beta is higher than 0.784.

The comparison is tight enough to catch the mistakes it is meant for. The phase-1 figures (beta 0.976, the 0.399 pF load and ac.sp's phase-1 ugf of 9.61 MHz) give ratios of 1.65 for tau and 0.70 for the slew rate, a slew rate of I/(2 CL) gives 2.03, and a factor of 2 in tau gives 0.46 or 1.83. Leaving out the jump would predict 212 ns to settle at this slew rate and tau, a ratio of 1.42.

Each step is measured from v1 as held at the end of phase 1. settle.sp's own v1_before is read at the phase-2 edge, where the opening phase-1 switches have already moved v1 by about 4 % of the step, so the bench's step is about 4 % short and its settling_error_pct about 4 % high. The bench is left as it is, because the error is on the safe side.

What is not covered
-------------------

- The rules are compared with a transistor-level run at tt only, on the schematic, and for the first integrator only.
- The second integrator's figures rest on estimates of its OTA and of the comparator, neither of which is designed.
- The phase-1 kick, when the next integrator's Cs connects to the output, is not derived. In phase 1 the first integrator has beta = 0.976 into 0.399 pF, so its loop is faster than in phase 2.
- The model is not compared with pydsm's simulation of the same NTF, because pydsm is not installed.
