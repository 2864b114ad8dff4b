OTA1 layout
===========

The OTA1 layout is a column of device blocks on one vertical axis, with the differential
halves mirrored about it. Every transistor finger, resistor segment and MIM unit is a
single device from the kit's Magic generators. ``make layout`` places and wires them in
Magic Tcl (``layout/ota1.tcl`` with the procedures of ``layout/draw.tcl``) and writes
``build/gds/ota1.gds`` with the top cell ``ota1``. Sizes come from the sizes file through
``spuds tcl ota1``, and connections from the schematic, so a new finger count, segment
count or length needs only ``make netlist layout``. The build stops with the name of the
size at fault when a size cannot be drawn or the schematic was written from other sizes.

Floorplan
---------

The blocks are stacked from the bottom, each centred on the axis and each in its own
guard ring. The table gives them for the current sizes, as ``make layout`` prints them
at commit dbd377e.

============ ================================= ========== ===== ================
block        devices                           ring net   lines  size (um)
============ ================================= ========== ===== ================
capacitors   xccp, xccn, xcrp, xcrn            none       1     31.6 x 10.7
switches_p   xs1np to xs4pp                    vdd        1     15.1 x 11.4
switches_n   xs1nn to xs4pn                    vss        1     13.1 x 10.9
sinks        xskn, xskp, xsinkb                vss        2     53.8 x 15.5
cascodes_n   xncn, xncp                        vss        1     18.8 x 10.0
cascodes_p   xpcn, xpcp, xrpcas                vdd        4     55.2 x 29.1
pair         xinp, xinn                        tail       2     18.8 x 13.1
replica      xrpair                            sr         1     8.9 x 5.5
mirror_p     xtail, xrefp1, xrefp2, xncsrc     vdd        3     44.6 x 15.6
start_p      xsup1, xsup2                      vdd        1     43.6 x 7.0
mirror_n     xrefn, xrefk, xrsk1, xrsk2        vss        2     58.2 x 15.0
start_n      xsus, xsuk                        vss        1     9.6 x 8.5
resistors    all res_xhigh_po, res_generic_nd  vss        1     48.2 x 36.5
============ ================================= ========== ===== ================

The order keeps the low-impedance internal nodes short: the pair sits under its PMOS
cascodes (dn, dp), and the NMOS cascodes sit on their sinks (sn, sp). The output
nets run from the PMOS cascodes up through the CMFB switches to the capacitors. The
cell measures 58.2 um by 218.6 um, and signoff gives ``ota1.area_um2`` as 12784
(``signoff run signoff/ota1.toml --only drc,lvs``). None of the current blocks needs a
tap strip, so the cell is the same size as before the tap repair.

Rows and matching
-----------------

A unit is one finger, or two fingers around a shared drain where the gate is 0.6 um or
longer. On those long gates the gate contacts are narrowed to their least width, so
that each drain leaves upwards between them while the sources leave downwards. This
keeps drains and sources on separate tracks and halves the drain diffusions on dn, dp,
outp and outn.

- Each line is mirror-symmetric about the axis. Half of every device's units are spread
  evenly over the left half, the right half is the mirror image, and odd units sit in the
  middle. Units right of the axis are flipped, so the two halves are mirror images.
- A row wider than 55 um is folded into lines that carry equal shares, with alternate
  lines starting on the other device. The PMOS cascodes fold into four lines of
  ABABBABA, BABARABAB, ABABRBABA and BABAABAB (A is xpcn, B is xpcp, R is xrpcas, each
  letter a two-finger unit), so both halves share the array centre in x and in y.
- The input pair is a common-centroid quad, ABBA over BAAB, where each letter is a
  quarter of one side's fingers. At 8 fingers a side each letter is one two-finger unit,
  and the halved pair of 4 fingers builds the same quad from single fingers. A pair
  whose quad would be wider than 55 um is drawn as several quads stacked, each with an
  equal share of both sides.
- Where the units of a block do not divide evenly over its lines, each device's
  leftover units go to the lines after the previous device's, so that no line is
  left empty.
- Every line ends in a dummy finger at each side, sized as its neighbour, with gate,
  source and drain on the ring net. Signoff drops these as shorted devices. The
  start-up pull-ups (xsup1, xsup2) have no dummies, because they match nothing and
  their gates are long.
- The resistors share one row. Each of ref_po, shift_tail, shift_pair, shift_ncas and
  ref_nd is a group of equal segments side by side, joined at alternate ends on
  metal1, with a dummy segment at each end of the group shorted to vss. Where the poly
  segments are so much longer than the diffused ref_nd segments that the ref_nd heads
  would sit out of the ring's latch-up reach, ref_nd moves to a line of its own below
  the poly groups.
- The MIM units of Cc and Cr fill their row from both ends at once. A capacitor with an
  even number of units is point-symmetric on its own, and the odd unit of a pair mirrors
  its partner's. With one unit each the row reads xccp, xcrp, xcrn, xccn. The top plate
  (cmc, rbp, rbn) leaves on metal4 and the bottom plate (outp, outn, rap, ran) on metal3,
  as the schematic gives them.

Guard rings and wells
---------------------

A ring is 0.41 um of tap diffusion with contacts, local interconnect and a closed
metal1 ring, 0.6 um clear of the devices. NMOS blocks and the resistor row have a p+
ring on vss, and these are the only taps into the substrate. PMOS blocks sit in their
own n-well with an n+ ring on the well net: vdd for the mirrors, start-up, cascodes and
switches, tail for the input pair and sr for the replica pair. Blocks are 2.5 um apart,
which keeps the wells of different nets apart.

The sinks, the PMOS cascodes, the pair and both mirrors have several lines inside one
ring.

The latch-up rules LU.2 and LU.3 ask for a tap contact within 15 um of every N and P
diffusion, and a ring reaches no further than that from its top and bottom edges. A
block whose lines would leave diffusion more than 14 um from its ring therefore gets
tap strips across the ring between two lines. Each strip is drawn as a ring side (tap
diffusion, contacts, local interconnect and metal1) and joins both sides of the ring,
in the track-free band between the upper tracks of one line and the lower tracks of the
next, 0.6 um clear of both. The lines are planned from the bottom, and each strip sits
as high as the lines below it allow, so a block gets the fewest strips. The quads of the
input pair, and any device whose two halves divide evenly over the lines, hold equal
shares of both halves in every line, so a strip moves the halves together and keeps the
common centroid. Where the halves leave units over, those can sit in different lines,
and a strip between them shifts them apart by its 1.6 um. The PMOS cascodes at 40
fingers a side (five lines, 37.2 um, ``make layout`` on tests/cases/sizes_pcas_40.toml at
commit 5fafae3) get one strip.

Routing
-------

- Every line has metal2 tracks at 0.5 um pitch above it (gates, drains of long gates,
  resistor tops) and below it (sources, drains of short gates, resistor bottoms and
  capacitor plates). A metal1 stub runs straight from each contact to its track. From the
  line outwards the tracks hold single nets first, then the differential pairs nested
  about an empty track, and the ring net last, which joins the ring on both sides.
- Nets that leave a block run on vertical metal3 trunks, 0.4 um wide at 1.2 um pitch and
  1.0 um wide for vdd and vss. Differential pairs sit mirrored about the axis, and the
  capacitor nets run outside the array, 1.5 um clear of its plates.
- Every port is labelled on metal3 at the top end of its trunk.

Extracted wiring capacitance, summed over all wiring capacitors of each net in
``build/extracted/ota1.spice`` after ``signoff extract signoff/ota1.toml ota1``
(device junctions are not included):

======== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
net      outp  outn  dn    dp    sn    sp    tail  cmc   inp   inn
======== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====
fF       67.1  64.5  45.6  46.2  8.7   7.9   74.1  35.8  9.3   9.6
======== ===== ===== ===== ===== ===== ===== ===== ===== ===== =====

Most of the output and dn, dp wiring lies in the four cascode lines, whose tracks must
reach all 64 interdigitated fingers.

Verification
------------

Last run, from the project root after ``make layout`` with the tap repair:

================================================ ======== =====================================
command                                          check    result
================================================ ======== =====================================
``signoff run signoff/ota1.toml --only drc,lvs`` drc      0 violations in the kit's KLayout deck
                                                          and in Magic's full rules
``signoff run signoff/ota1.toml --only drc,lvs`` lvs      83 devices and 13 ports match, port
                                                          order as configured
================================================ ======== =====================================

tests/test_layout_bounds.py runs the same two checks, through a scratch configuration,
on ten more layouts built in copies of the project: every size at its least, every size
at its greatest, the least lengths with the greatest counts, the greatest lengths with
odd counts, the start-up pull-up at its greatest length of 20 um in two units that take
a line each, odd finger widths, a tail of five-digit width, the input pair halved by the
fault's patch, the PMOS cascodes at 40 fingers and every poly segment at 40 um beside
ref_nd at 2.1 um. On the layout of commit ef1d5f6,
before the tap repair, the greatest sizes failed LU.2 and LU.3 in 707 places, the greatest lengths in 698, the cascodes at
40 fingers in 13 and the long poly segments in 14. Antenna and density rules are not
run by signoff on this cell.
