OTA1
====

OTA1 drives the first integrator of the second-order loop. It is a fully differential telescopic cascode with a PMOS input pair, PMOS cascodes, NMOS cascodes and NMOS sinks, a switched-capacitor CMFB, and its own bias: a constant-gm reference, a replica branch that makes the input common-mode level vicm and the PMOS cascode gate, and a resistor-shifted NMOS cascode bias. The schematic cells/ota1.spice is written by `spuds netlist ota1` from design/ota1/sizes.toml, and the layout by `make layout` from the same sizes.

Ports
-----

=========================  =========  ==========================================================================
port                       direction  meaning
=========================  =========  ==========================================================================
vdd, vss                   supply     1.8 V (1.71 V to 1.89 V) and ground
inp, inn                   input      differential inputs, the integrator's virtual ground (inp non-inverting)
outp, outn                 output     differential outputs, vcm plus and minus 0.225 V a side in use
vcm                        input      output common-mode reference, 0.70 V
vicm                       output     input common-mode level for the integrator's top-plate switches
phi1, phi1b, phi2, phi2b   input      the two non-overlapping 1 MHz phases and their complements
cmc                        test       CMFB control node, open in use, driven only by the AC and noise benches
=========================  =========  ==========================================================================

The OTA inputs rest at vicm + (Vdac,cm - Vin,cm), because Cs1 samples the sensor with its top plate at vicm and then moves its bottom plate to the DAC level. The DAC levels must therefore be centred on the sensor's common mode, and the two may differ by at most 50 mV either way. The benches take this difference as the parameter dcm and are run at both ends of it. vicm itself is not a fixed level: it follows the pair's VSG, from 0.40 V at ss_cold to 0.68 V at ff_hot (doc/ota1_op.rst).

Circuit
-------

Signal path:

- The input pair (xinp, xinn) is pfet_01v8 in moderate inversion, gm/ID 14 at tt, 8 fingers a side, so that the pair and its halved version both build as common-centroid quads. Its n-well is tied to the common source, net tail.
- The tail (xtail) mirrors the reference from xrefp1.
- The PMOS cascodes (xpcn, xpcp) are pfet_01v8_lvt. With pfet_01v8 the cascode gate sat 75 mV to 130 mV above ground at ss_cold and tt, in operating-point runs of an early draft of the schematic, which leaves no room for the device that pulls it down.
- The NMOS cascodes (xncn, xncp) and sinks (xskn, xskp) are nfet_01v8. The sink gates are the CMFB node cmc.

Bias:

- The reference is a beta multiplier in weak inversion: xrefn and the four-times-wider xrefk with the resistor at the source of xrefk, mirrored by xrefp1 and xrefp2, so that I = n kT/q ln 4 / R. The resistor is one res_xhigh_po segment in series with eight res_generic_nd segments, whose first-order coefficients cancel on the model card (-2.47e-3/K against +1.42e-3/K).
- The start-up branch is a pull-up of two long pfet_01v8 (gate at nb) against xsus (gate at nb). While the reference is off, nb is at ground, node su rises, and xsuk drives current from pb into nb. Once the reference runs, xsus holds su low. The pull-up draws 13 nA to 102 nA in operation.
- The replica branch sets vicm and vbpc. Its current flows from vdd through the shift_tail segments to node sr, which stands in for the tail node. From sr one branch goes through xrpair, a diode-connected copy of one input device at the pair's current density, to vicm and a mirror sink. The other goes through the shift_pair segments to node pr, which stands in for the pair's drains, and through xrpcas, a diode-connected copy of the cascodes, to vbpc and a mirror sink. The tail then sees the drop across shift_tail, and the pair the drop across shift_pair, whatever the corner does to VSG.
- The drops are I R across res_xhigh_po with I proportional to kT/q over the reference resistor, so they rise with temperature as the saturation voltages of devices in moderate inversion do. We use resistor drops where the plan had a scaled tail device, because a tail replica carrying a mirrored current in series with a mirror sink leaves its own VSD undefined.
- The NMOS cascode bias takes a mirrored current through the shift_ncas segments into the diode xsinkb, so vbnc sits one resistor drop above the sink's own gate level vbcm.

CMFB: Cc from each output to cmc senses the output common mode. In phase 1 each Cr is charged between vcm and vbcm, and in phase 2 it is placed across Cc. Every switch is a transmission gate of minimum size, and the CMFB draws no static current. The MIM bottom plates face the outputs and vcm.

Sizes
-----

Every transistor is built of fingers of one width for its device class: 2 um for nfet_01v8 and 0.5 um for pfet_01v8 and pfet_01v8_lvt.

===========  ============  =============  =======  ======  ==============================
device       role          model          fingers  L (um)  note
===========  ============  =============  =======  ======  ==============================
xinp, xinn   pair          pfet_01v8      8        1       moderate inversion
xtail        tail          pfet_01v8      28       2
xpcn, xpcp   pcas          pfet_01v8_lvt  32       2
xncn, xncp   ncas          nfet_01v8      2        0.5
xskn, xskp   sink          nfet_01v8      4        2
xrefn        ref_n         nfet_01v8      2        2       reference, weak inversion
xrefk        ref_nk        nfet_01v8      8        2       reference, K = 4
xrefp1, 2    ref_p         pfet_01v8      4        2       reference mirror
xrpair       rep_pair      pfet_01v8      2        1       replica of one input device
xrpcas       rep_pcas      pfet_01v8_lvt  4        2       replica of one cascode
xrsk1, 2     rep_sink      nfet_01v8      1        2       replica sinks
xncsrc       ncas_src      pfet_01v8      2        2       NMOS cascode bias source
xsinkb       sink_bias     nfet_01v8      1        2       vbcm
xsup1, 2     start_pull    pfet_01v8      1        20      start-up pull-up
xsus, xsuk   start_sense   nfet_01v8      1        1       start-up sense and kick
===========  ============  =============  =======  ======  ==============================

=============  =============  =========  ==========  ========
resistor       model          segments   segment     purpose
=============  =============  =========  ==========  ========
ref_po         res_xhigh_po   1          0.35 x 5.3  reference
ref_nd         res_generic_nd 8          0.42 x 27   reference
shift_tail     res_xhigh_po   6          0.35 x 15   tail margin
shift_pair     res_xhigh_po   6          0.35 x 15   pair margin
shift_ncas     res_xhigh_po   10         0.35 x 15   NMOS cascode bias
=============  =============  =========  ==========  ========

Cc and Cr are one cap_mim_m3_1 unit of 4.85 um by 4.85 um (50 fF) per side each.

First sizing
------------

The first sizing was made at ss_cold with cap high, where the integration-phase load is 0.65 pF a side. The 4 MHz row then needs gm = 2 pi 4 MHz 0.65 pF = 16.3 uS a side, and the settling formula alone needs 2.9 MHz. The sizes were found from ngspice operating-point, AC and settling runs at tt, ss_cold and ff_hot, stepping one size at a time, because the gm/ID tables and `spuds size` do not exist yet. The resulting operating point, with gm/ID, intrinsic gain and saturation margin of every device at every corner and at 1.71 V, is in doc/ota1_op.rst (`spuds bias ota1`).

The steps that moved the design, each from `signoff sim signoff/ota1.toml ac settle` on the extracted layout unless stated:

- With a 22-finger tail the schematic reached 4.7 MHz at ss_cold, but the extracted layout only 3.97 MHz. The junction capacitance of the drawn devices, which the schematic does not carry, and about 65 fF of wiring on each output took 15 %. The tail went to 26 fingers.
- The gain at the top of the output range fell below 60 dB at ff_hot once the DAC common mode sat 50 mV below the sensor's. One more shift_pair segment gives the pair 55 mV more VSD, and vcm moved from 0.75 V to 0.70 V, the middle of the range that is left between ff_hot (top) and ss_cold (bottom). The least gain is then 62 dB.
- Settling at ss_cold read 0.63 %. A run with a ten times smaller step settled to 0.004 %, so the loss was large-signal. Shifting only the sensor and DAC levels up by 0.1 V brought it to 0.12 %, which pointed at the integrator's switches. At ss -40 C both halves of a minimum nfet_01v8 and pfet_01v8 transmission gate barely conduct near mid-supply, where the bottom plates swing. With nfet_01v8_lvt (2/0.15) and pfet_01v8_lvt (4/0.35) switches in settle.sp the error fell to 0.077 % with the 26-finger tail.
- The tail went to 28 fingers for margin on settling (0.070 % at ss_cold, 0.085 % with the DAC common mode 50 mV low).

The pair must stay where halving it costs enough gm that the half_input_pair fault fails the ugf row. At 8 fingers of 0.5 um by 1 um and gm/ID 14 at tt (17 at ss_cold), halving the pair at the 28-finger tail lowered the extracted ugf at ss_cold from 4.78 MHz to 3.83 MHz (20 %). With 1 um fingers at the same length the pair sat near gm/ID 16 and lost only 11 % in a schematic run. The ugf margin at ss_cold is 19 %, so the fault is caught with 4 % to spare, and the fault is caught at ss_cold only: at tt the halved pair still reaches 4.34 MHz.

In the kit view the supply current is 4.38 uA at ss_cold, 5.39 uA at tt and 6.86 uA at ff_hot, and in the card view 4.03 uA, 5.40 uA and 7.34 uA (`spuds bias ota1`). The plan's budget was 3.1 uA, 4.6 uA and 7.2 uA.

=========================  ========  ========  ========
current (kit view, uA)     ss_cold   tt        ff_hot
=========================  ========  ========  ========
tail                       2.91      3.54      4.44
reference (each branch)    0.42      0.52      0.65
replica, two branches      0.40      0.52      0.68
NMOS cascode bias          0.21      0.26      0.33
start-up pull-up           0.01      0.04      0.10
total                      4.38      5.39      6.86
=========================  ========  ========  ========

Headroom
--------

The input pair has the least saturation margin nearly everywhere (doc/ota1_op.rst): 94 mV at ss_cold and 105 mV at tt in the kit view, and 82 mV at ff_hot in the card view, where the sinks are lower still at 72 mV. A difference of -50 mV between the DAC and the sensor common modes takes 50 mV more from the pair. The PMOS cascodes have 280 mV at ff_hot with 1.71 V in the kit view with the outputs at vcm, so an output at the top of the range (0.925 V) leaves them 55 mV there. These are the tightest places of the design, and the crossings study will show how far they hold.

Start-up
--------

The start-up branch was checked by taking xsuk out of a copy of the schematic writer (tests/faults/dead_startup.patch). On the 10 ms ramp of startup.sp the reference still started, at tt and at ss_cold, with the same supply current as the whole design. The weak-inversion beta multiplier keeps a loop gain near K = 4 as its current falls, so in ngspice leakage and gmin start it without help. No bench of ours can therefore show that the start-up branch works, and the test that tries stays in tests/test_startup.py as a listed miss.

Results
-------

These are the figures of `signoff run signoff/ota1.toml` on the extracted layout, as `.ci/run` ran it on a clean clone on two cores (SIGNOFF PASS). The rows with mismatch run 20 samples at tt. dcm is the DAC common mode less the sensor's.

==================  =========  ============  ============  ============  ==============  ==============
figure              limit      tt            ss_cold       ff_hot        worst of dcm    tt, 20 samples
==================  =========  ============  ============  ============  ==============  ==============
dc_gain_db          >= 60      70.9          72.6          65.9          62.2 (ff_hot)   66.4 to 71.5
ugf_mhz             >= 4       5.35          4.78          5.98          4.63 (ss_cold)  4.89 to 6.44
phase_margin_deg    >= 60      77.3          80.5          73.6          73.4 (ff_hot)   77.1 to 77.5
settling_error_pct  <= 0.1     0.0021        0.070         0.0005        0.085 (ss_cold) 0.0006 to 0.0070
supply_current_ua   <= 10      5.39          4.28          6.97          6.98 (ff_hot)   4.81 to 6.66
input_noise_uvrms   <= 5 (*)   38.6          36.2          41.4
==================  =========  ============  ============  ============  ==============  ==============

(*) A stretch row, unmet. The flicker noise of the small pair dominates, and chopping is a later step. The sqnr stretch row has no bench yet.

The supply current after a 10 ms ramp (startup.sp) is 4.19 uA at ss_cold with 1.71 V and at least that everywhere else. DRC finds no violation in the KLayout deck or Magic's rules, LVS matches 74 devices and 13 ports, and extraction adds 985 fF of wiring capacitance in all. The half_input_pair fault was caught (3.84 MHz in one tt sample, and 3.83 MHz at ss_cold in an earlier `signoff sim` of the halved pair). The spread of the supply current over the mismatch samples, 4.81 uA to 6.66 uA, comes from the small reference mirror devices and moves the ugf with it.
