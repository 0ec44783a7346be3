* ----------------------------------------------------------------------------
* res_xhigh_po.spice  simulation model of the res_xhigh_po unit
* ----------------------------------------------------------------------------

* The kit's card with its body as a plain resistor. ngspice keeps the first
* definition of a subcircuit, so lbg/resistor.py places this ahead of the
* kit's models in every deck.
*
* The card writes the body as an expression of its own voltage, which ngspice
* runs as a behavioural source: it drops the card's tc1, tc2 and thermal noise,
* and its voltage coefficient turns the value negative some tens of volts
* across a unit, where Newton can find a false solution. Here the body is a
* plain resistor, which keeps the card's value, process and mismatch draws,
* temperature coefficients and 4kTR. The voltage coefficient is left out: it
* moves a w 5.73, l 10 unit by 1e-4 at 0.3 V across it. The card's substrate
* coefficient stays, as a noiseless current beside the body, bounded to
* within -2 % and +5 % of the body's own.
*
* Each value is drawn once a unit on the instance line, as the card draws its
* rhead and rbody parameters. A .param inside this subcircuit would be read
* before the kit's global parameters, which come later in the deck.

.subckt sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1 w=1 l=1
xunit r0 r1 sub lbg_res_xhigh_po_unit
+ rhead={188.2/(w-0.056+2*sw_polycd-0.0672*max(0.69-w,0)+1.41)*sw_poly_head_res
+        *(1+sw_mm_sky130_fd_pr__res_generic_po_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
+ rbody={sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(w-0.056+2*sw_polycd-0.0672*max(0.69-w,0))
+        *(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
xc0 r0 sub sky130_fd_pr__model__parasitic__cap_p2ps w={w-0.056+2*sw_polycd} l={l+2.08} m=0.5
xc1 r1 sub sky130_fd_pr__model__parasitic__cap_p2ps w={w-0.056+2*sw_polycd} l={l+2.08} m=0.5
.ends sky130_fd_pr__res_xhigh_po

.subckt lbg_res_xhigh_po_unit r0 r1 sub rhead=1 rbody=1

* heads
rend1 r0 t1 lbg_reshead r={rhead}
rend2 t2 r1 lbg_reshead r={rhead}

* body
vbody t1 tb 0
rbody tb t2 lbg_resbody r={rbody}

* substrate coefficient
* The card multiplies the body by this factor, written here as it writes it
* (r1's voltage taken twice), so the extra current is the plain body's times
* (1/factor - 1).
bsubstrate t1 t2 i={i(vbody)*((1.2+41.26e-3*tanh(8.697e-3*39.86))
+                 /(1.2+41.26e-3*tanh(8.697e-3*(min(v(sub,r1)+v(sub,r1),24)+39.86)))-1)}

.model lbg_resbody r tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6 tnom=25
.model lbg_reshead r tc1=-4.3e-4 tc2=-1.3e-5 tnom=25

.ends lbg_res_xhigh_po_unit
