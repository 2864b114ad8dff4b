* Card view of sky130_fd_pr__res_xhigh_po, included ahead of the kit's models.
* ngspice keeps the first definition of a subcircuit and ignores the kit's with a warning.
*
* Differences from the kit's subcircuit:
* - The body is a plain resistor, so the card's resbody tc1 and tc2 about tnom = 25 C act.
*   The kit's body is a behavioural resistor, and ngspice drops its temperature coefficient.
* - The body's voltage and substrate coefficients are dropped (nominal value at zero bias).
* - Mismatch terms are dropped, so this view holds for corners only.
* - No local .param lines. ngspice fails to evaluate subcircuit-local .param lines once a
*   second definition of the same name follows, even with the kit's own text, so the
*   effective width and length are written out in every expression.
* Head resistors, parasitic capacitors and both .model cards are the kit's.

.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1 w=1 l=1
rend1 r0 t1 reshead r = {188.2/(w-0.056+2*sw_polycd-0.0672*max(0.69-w,0)+1.41)*sw_poly_head_res}
rend2 t2 r1 reshead r = {188.2/(w-0.056+2*sw_polycd-0.0672*max(0.69-w,0)+1.41)*sw_poly_head_res}
rbody t1 t2 resbody r = {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(w-0.056+2*sw_polycd-0.0672*max(0.69-w,0))}
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {w-0.056+2*sw_polycd} l = {l+2.08} m = 0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w = {w-0.056+2*sw_polycd} l = {l+2.08} m = 0.5

.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
