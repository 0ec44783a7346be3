============
Design notes
============

Each note records a failure met while the circuit was built, its cause and
its fix. Figures are from the schematic unless a note says otherwise.

1. Kit and simulator
====================

1.1 res_xhigh_po loses its temperature coefficient and its noise
----------------------------------------------------------------

The one-resistor test (``tests/kit/res_xhigh_po.sp``, run by
``tests/test_kit_resistor.py``) holds a w 1.41, l 60 resistor at 1 uA. Its
resistance is 88671, 88675 and 88651 Ohm at -40, 25 and 125 C, where the
card's body coefficients (tc1 -2.47e-3/K, tc2 2.7e-6/K2) give 103764, 88539
and 69060 Ohm on a plain control resistor in the same deck. Its ``.noise``
density is 1.50 nV/rtHz, the 4kTR of the two 68 Ohm heads alone, against
38.2 nV/rtHz for the whole resistor.

The cause is the body's value, an expression of its own voltage, which
ngspice turns into a behavioural source: the ``.model resbody`` coefficients
and the thermal noise are not applied to it. Only the heads keep both.

Fix, first: every run added a correction beside each body, written by
``lbg/resistor.py`` from the very netlist it simulated. A plain resistor of
the card's nominal body value, with the body's tc1, tc2 and tnom, sat
between the body's inner nodes, and a noiseless source took its nominal
current back, so the kit's body kept its voltage coefficient and its
mismatch draw. Each run listed the bodies that ngspice built and failed
when their number differed from the corrections or a corrected path held
no body (then ``tests/test_resistor_correction.py``). The corrected w 1.41,
l 60 resistor read 103896, 88238 and 69173 Ohm at -40, 27 and 125 C,
within 0.1 % of the card, and its noise was 4kTR within 0.1 dB. At tt the
noise at 1 kHz rose from 203.9 to 261.3 nV/rtHz at 27 C (noise bench,
schematic), and R1's 27 units became the largest contributor.

Fix, now: the correction was replaced by the simulation model of note 1.6,
which runs the body as a plain resistor. The correction kept the kit's
behavioural body and with it the false roots of notes 1.2 and 1.5. The
corrected body remains one of the two references of the kit test.

1.2 False operating points of the behavioural resistor bodies
-------------------------------------------------------------

The card's voltage coefficient (bp2 -0.1228) makes the body's resistance fall
with the voltage across it and turn negative beyond about 50 V on a 10 um
unit. Newton, gmin stepping and source stepping from all nodes at zero
reached such solutions: in 7 of 30 mismatch samples, and in several trim
codes and temperatures, one node between two bodies settled near 1e15 V
while vref sat at 1.76 V or below zero. Nodesets and a shunt conductance
on every node did not remove them, and merging every series string into
one element made ngspice overflow on the nominal operating point.

Fix: every bench that needs an operating point includes
``bench/op_search.spice``. Newton starts from the guesses of
``bench/nodeset.spice``; where it lands outside the working region, source
stepping follows, and last ngspice's transient operating point, a 100 us
transient from the zero state with the supply up. The transient alone
stalled for minutes in some runs (with a 100 ns step at -40 C, with a 1 us
step at fast_hot and 27 C), so it is the last resort. The trim search does
the same at each temperature and checks every point it keeps. The two
mirror degeneration strings, whose middle nodes took part in the false
solutions, are one element a side; the layout's units are merged by LVS. A
10 GOhm shunt on every node (0.12 nA at VREF) keeps the unselected tap
segments defined.

A restart can meet the same solutions. The offset bench's restart from
VREF at 0.3 V ended at slow_cold with VREF at 2.46 V, above the 1.62 V
supply, when only VREF, x, tail and pbias had initial values and nodes a
and b started at 0 V. With no current in the core they sit at VREF, and
starting them there gives a restart that settles in 8.7 us.

1.3 Stress terms on multi-finger copies
---------------------------------------

M5 and M7 were first drawn as ten- and twenty-finger devices with
sa = sb = 0.29 um against a one-finger diode in lbg_bias. The BSIM4 stress
terms raised their threshold by about 70 mV, so M7 gave 5.7 uA instead of 20,
and the loop settled at VREF 0.70 V on 2 uA. Fix: M5 and M7 are separate
one-finger copies of the diode's unit.

1.4 pfet_01v8 at w 0.42, l 20
-----------------------------

The start-up's first pull-up (w 0.42, l 20) stopped ngspice at the ss
corner with "Pclm is not positive" in the selected bin. Fix: w 2, l 4.

1.5 A false root of the corrected tap string
--------------------------------------------

With the correction in place, code 10 read 1.7 mV high at 27 C and code 14
above code 15. The segments below the closed switch carry no current, and
Newton left them at -3484 and -6970 V: far out on the card's voltage
coefficient the body's resistance turns negative, and there its current
cancels the correction's, a solution the bare body does not have. Fix: the
nodeset file starts every tap node at 1.2 V, the operating-point search
treats tap0 outside 0.5 to 1.5 V as outside the working region, and the
trim search refuses any point with tap0 there.

A correction that scales the body's own current, v / (r(T) g(v)) with g the
card's voltage coefficient, has no such root. It was tried in every bench:
it kept the resistance and 4kTR of the one-resistor test, but Newton then
left the working region more often (the noise bench at tt and -40 C found
VREF at 1.66 V and its fallback transient hung, and the trim search at
slow_cold failed at five codes). The correction of this note was kept, and
the benches start their dead-end strings where they belong (notes 3.11 and
4.6).

1.6 A simulation model of res_xhigh_po
--------------------------------------

The card's voltage coefficient turns the body's resistance negative some
tens of volts across a unit (about 69 V for a w 5.73, l 10 unit and 20.5 V
for a 2.6 um tap segment), and ngspice's Newton found solutions there again
and again: a node near 1e15 V in mismatch samples (note 1.2), tap strings at
-90 to -6970 V (notes 1.5, 3.10 and 3.11), the start-up's divider at 4736 V
(note 3.9), and trim points that failed or stalled (notes 4.3, 4.5 and 4.6).
With the lock's sf_cold corner the schematic configuration did not run at
all: the trim search hung at code 5 until the 600 s guard, the startup bench
stopped at 0.40 us, and the model bench took a false point at code 8
(design review, RV35). Not every stall is such a root. The sf_cold hang had
a body at -3.56 V, far from the coefficient's region, and sat in the search's
last-resort transient (RV39). A plain ``op`` of the whole reference with the
kit's library at tt (``doc/integration_tt.sp`` without the model's include)
ends at VREF 1.6526 V with node a at -90.4 kV. Each workaround so far
steered the solver; none removed the roots.

Fix: every run simulates the unit with ``lbg/res_xhigh_po.spice``, a
subcircuit of the kit's name that ``lbg/resistor.py`` includes right after
each deck's title. ngspice keeps the first definition of a subcircuit, so
the kit's own is ignored. The body is a plain resistor, so it has no false
root. The model keeps from the card:

- the body's rbody0 and the heads' rhead0 with the corner's sheet
  resistance, head factor and poly CD;
- one mismatch draw a unit for the body and one for the heads, as the card
  draws them;
- the body's tc1 (-1.47e-3 - 5e-7 rs), tc2 2.7e-6 and tnom 25, the heads'
  coefficients, and 4kTR of every part;
- the substrate coefficient, as a noiseless source beside the body whose
  current is the body's times (1/factor - 1), between -2.2 % and +4.7 %;
- the two p2ps capacitors to the substrate.

It drops the voltage coefficient (bp2, bq2, bp22, bp23), which moves a
w 5.73, l 10 unit by 9.2e-5 at 0.3 V across it and a tap segment by 4e-7
at the 6.4 mV it carries above the closed switch (operating point of the
noise bench's deck, tt, 27 C, extracted core).
Each run fails unless ngspice built one model body at every unit path the
netlist reader found, and unless the card it includes still holds every
figure the model copies (``tests/test_resistor_model.py`` plants a unit left
on the kit's body, a unit the reader missed, a wrong path, a missing listing
and a card with a changed tc1). The model needs the combined library, whose
p2ps capacitor cell it uses. With the kit's binned library the deck stops
on that cell.

The kit test (``tests/test_kit_resistor.py``) holds the model, as the runs
include it, against two references: the kit's body with the correction of
note 1.1 beside it, and the card's equations in Python with the voltage and
substrate coefficients. Units are voltage-driven in one deck a corner, each
deck a fraction of a second. The table gives the largest difference found
at each bound in the test's decks, run once with ngspice on this revision.

.. list-table::
   :header-rows: 1

   * - Bound
     - Limit
     - Against the corrected kit body
     - Against the card
   * - w 5.73, l 10, 0 to 0.3 V across, tt, 27 C
     - 2e-4
     - 9.2e-5
     - 9.2e-5
   * - w 5.73, l 2.6, 0 to 20 mV across, tt, 27 C
     - 2e-4
     - 4.3e-6
     - 4.1e-6
   * - r1 0, 0.7 and 1.3 V above the substrate, 0.1 V across, tt, 27 C
     - 2e-4
     - 1.0e-5
     - 1.9e-5
   * - every unit at -40, 27 and 125 C, tt, ss, ff, sf and fs
     - 1e-3
     - 1.5e-4 (ss, sf)
     - 9.3e-5
   * - mismatch sigma of 2000 units, seed 11
     - 5 %
     - not run
     - +1.8 % (0.618 % against 0.607 %)
   * - 4kTR at -40 and 125 C, tt
     - 0.1 dB
     - 3.6e-6 dB
     - 1.3e-5 dB

The corrected kit body departs from the card by (1/factor - 1)(1/(tc
factor) - 1), which is why its column is the larger over temperature:
1.4e-4 at 125 C with r1 1.3 V above the substrate. The two planted bugs,
patches applied to a copy of the model, fail their bounds: a tc1 with its
sheet-resistance term's sign turned is 25 % off at 125 C, and a unit without
the substrate source is 6.9e-4 off the corrected kit body and 7.0e-4 off the
card with r1 1.3 V above the substrate.

On the extracted core at tt the noise bench (``signoff sim
signoff/lectern_bandgap.toml noise --corner tt``) gives 221.8, 234.7 and
249.6 nV/rtHz at -40, 27 and 125 C with the model. Its five largest
contributors at 27 C are R1 (128.6 nV/rtHz), M1 (89.9), M2 (89.8), R2b
(65.4) and RS4 (62.7), each unit's body now the model's ``xunit.rbody``.
The same bench on the schematic (``--schematic``) gives 234.8 nV/rtHz at
27 C and the same five.

1.7 A transient operating point without a least time step
---------------------------------------------------------

With the lock's sf_cold corner (sf, 1.62 V, -40 C, passives high) the trim
search's code 5 hung at one temperature until sign-off stopped it at 600 s,
with a body at -3.56 V, far from any root of the voltage coefficient. The
stall was the search's last resort, ngspice's own transient operating point
(``optran``, armed with a 1 us step to 100 us). Inside an ``op`` ngspice
gives that transient no least time step, where a ``.tran`` stops at 1e-11 of
its largest step, so after each failed Newton step it divides the step by 8
and crawls on. ngspice also arms the same transient by default in every run
(100 ns to 10 us), after any failed operating point of an ``op``, ``dc``,
``ac``, ``noise`` or ``.tran``.

Fix: every run turns ngspice's own transient operating point off
(``optran 1 1 1 0 0 0`` ahead of the deck's control lines, written by
``lbg/spice.py``). The last resort of ``bench/op_search.spice`` is an
explicit ``tran 0.1u 30u 0 0.1u uic`` from the nodeset guesses with the
supply up, held to 1000 points by ``stop after 1000``, whose step cannot
fall below 1e-18 s. Its last point only gives the search's figures: the
search prints ``op_transient``, one count each time it runs, every bench
adds these to ngspice's own notes of a transient operating point and prints
the sum as ``op_transient``, and a bench with a sum above zero fails after
printing. Forced into the last resort (a mismatch sample at sf_cold with
both stepping steps turned off), the transient took 343 points and the
whole deck 16 s.

With the body as a plain resistor without the voltage coefficient
(``lbg/res_xhigh_po.spice``) no bench needed the transient at the five
corners of the schematic configuration or at the crossings
(``doc/crossings.rst``). The trim search at sf_cold solved all 208 points
in its first step, 105 of them by source stepping after Newton, and 29 of
30 mismatch samples at sf_cold needed source stepping and none more. The
transient is kept as the bounded and counted last resort.

1.8 Operating points at cold without gmin stepping
--------------------------------------------------

With the mirror and M6 of note 2.10, the dip bench found no operating point
at slow_cold and sf_cold (schematic): Newton from the nodesets failed, and
so did source stepping, alone and after Newton, so the bounded transient of
note 1.7 ran, and the bench failed as it must. The search of
``bench/op_search.spice`` had never turned on gmin stepping. Before note
1.7 such a point went on into ngspice's own transient operating point,
which found it without a word in the log. The same deck solved at once with
gmin stepping. Fix: the search's first step runs Newton, then gmin stepping,
then source stepping (``optran 1 1 1 0 0 0``), and the nodesets follow the
new working point (x 0.41 V, d1 0.39 V, tail 1.06 V at tt). The dip bench
then settles in 6.7 us at slow_cold and 7.0 us at sf_cold with no point
from the transient.

2. Core and amplifier
=====================

2.1 Input pair near triode at fast_hot
--------------------------------------

With the first load mirror (w 40, l 4, 30 kOhm degeneration) the mirror's
diode sat at 0.586 V at ff, 1.98 V and 125 C, leaving M1 0.125 V, and VREF
fell to 1.168 V. Fix: the mirror is four times wider (w 160, l 4) with
21 kOhm of degeneration, and M6 is a standard-threshold device so that x
tracks the mirror's diode. M1 keeps 0.26 V at fast_hot.

2.2 Spread of VREF from the mirror's degeneration
-------------------------------------------------

The first mismatch run gave 8.5 mV at one sigma against the specification's
6 mV. The degenerated mirror's current follows its resistor ratio, and each
side was 21 um2 of res_xhigh_po (1.0 % a sigma), about 4 mV at VREF through
the loop's offset gain of 10.2. R1, three units (171 um2), added 1.6 mV.
Fix: six 3.55 kOhm units (340 um2) a side for the degeneration, and R1 as
three strings of nine units (1540 um2). The mismatch run then gave 4.1 to
5.0 mV.

2.3 Offset gain of the loop
---------------------------

A hand estimate put the loop's gain from the pair's offset to VREF at 16.
Taking both pnp branches' dynamic resistance as VT/I (Q8's is not a
ninth of Q1's: the current, not the area, sets it) gives

    dVREF/dVos = (R2 + re) (1 + (R1 + re)/R2) / R1 = 10.2

with re = 4.9 kOhm at 5.3 uA, which the spread budget uses.

2.4 Spread of the first cut and the budget of the second
--------------------------------------------------------

The first signed-off core missed the specification's 3 mV stretch spread
(4.27 mV on the extracted core, 3.93 mV on the schematic, 30 samples at tt).
The model's offset terms at tt, in mV at VREF, before and after the second
cut are given below. The middle column is a model run with the larger
devices and the branches still equal (R1 three strings of eight units,
R2b 25 units, R2a 24 and one fine segment), at an offset gain of 11.5.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Term
     - First cut
     - Larger devices
     - Second cut
   * - Input pair
     - 2.525
     - 1.974
     - 1.615
   * - Mirror and degeneration
     - 1.777
     - 1.092
     - 0.893
   * - Q1
     - 2.364
     - 1.005
     - 0.824
   * - Q8
     - 0.712
     - 0.321
     - 0.257
   * - R1
     - 0.571
     - 0.678
     - 0.518
   * - R2a
     - 0.338
     - 0.352
     - 0.319
   * - R2b
     - 0.901
     - 0.991
     - 0.789
   * - Sum
     - 4.109
     - 2.787
     - 2.268

The second cut has pnp cells of 5 by 5 devices (Q1 25, Q8 200), the pair
at 8000 um2 a side, the mirror at twice and its degeneration at four times
the area, and Q1 run at 1.6 times Q8's current (R2a 0.62 of R2b at code
8), which lowers the loop's offset gain from 11.5 to 9.4. The Monte Carlo
of 30 samples at tt with the project's seed gives 2.04 mV on the schematic
and 2.09 mV on the extracted core. Seeds 7 and 13 give 2.04 and 2.06 mV on
the schematic and 1.87 and 2.12 mV on the extracted core (``signoff sim
... mismatch --seed N``). The extracted netlist's instances draw other
numbers than the schematic's, so the two figures of one seed are separate
samples of the same spread.

2.5 Curvature with the larger pnp cells
---------------------------------------

With 5 by 5 cells each pnp device carries a sixth of its former current
(Q1 0.21 uA and Q8 26 nA a device at tt). The first cut's Q1 devices sat
near their high-injection knee at 1.3 uA, and the bow of VBE1 - VBE8 over
temperature, -0.21 to +0.32 mV, took out part of VBE's own curvature. At
the new density the bow is about 0.1 mV and of the opposite sign. The TC
at the best code rose from 6.7 to 23 to 27 ppm/C (limit 50), and the code
of least TC now sits near 1.230 V. Raising R2b/R1 by 4 % moved the best
code only from 15 to 14. No fix was made for the curvature. The best code
is centred at 9, 10 and 9 (tt, slow_cold, fast_hot), which leaves VREF at
code 8 at 1.2274 V on the schematic, 2.6 mV inside vref_typical's upper
limit of 1.23 V.

2.6 M6 starved by a larger Q1 current
-------------------------------------

The first try with R2a below R2b kept R2b at 25 units, with R1 at 3.25
units, R2a at 15 units and two fine segments, and tap segments of l 2.0.
The core then drew about 3 uA more at tt. At fast_hot M6 fell to 3.4 uA
(62 uS) and x to 0.378 V, a systematic offset of 0.8 mV appeared, and the
loop had 57.7 degrees and 4.6 dB of gain margin with 22.4 dB of loop gain
at 1 kHz. A larger Miller capacitor gave only 6.0 dB at 13.6 pF. Fix: R2b
is 35 units and R1 three strings of 14 units (4.67 units), so the two
branches draw what equal branches did, and M6 keeps 9.9 uA at fast_hot.

2.7 Gain margin plateau at fast_hot
-----------------------------------

Above about 300 kHz at fast_hot the loop gain flattens near -5 dB while its
phase goes on falling, and the plateau does not move with Cc. With the
final resistors the first cut's 6.8 pF left 7.5 dB of gain margin. Fix:
Cc of 13.6 pF with Rz of 30 kOhm (zero near 390 kHz), which gives 13.0 dB
and 88.8 degrees on the schematic. 18 pF gave 14.4 dB but was not kept, to
hold the loop gain at 1 kHz.

2.8 Loop of the second cut
--------------------------

The table gives the loop at each corner on the schematic (loop bench). The
output reservoir of the next step is planned against it. Node B's pole is
estimated as R_B (Cg + Cff), with R_B = R2b in parallel with R1 + re8 and
Cg the sum of cgg over M1's 80 fingers. The pair's gate capacitance goes to
its source and well at tail, which follows the gates, so the loop bench's
own v(b)/v(vref) shows no -3 dB point below 100 MHz at tt and slow_cold
(22 MHz at fast_hot). That pole is therefore not where the phase is lost,
against the estimate in the review of the plan (RV23).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Crossover
     - 118 kHz
     - 79 kHz
     - 157 kHz
   * - Phase margin
     - 98.7 deg
     - 102.6 deg
     - 88.8 deg
   * - Gain margin
     - 18.6 dB
     - 22.7 dB
     - 13.0 dB
   * - Loop gain at 1 kHz
     - 38.1 dB
     - 36.2 dB
     - 30.1 dB
   * - Node B estimate
     - 455 kHz
     - 358 kHz
     - 589 kHz
   * - Second pole gm6 / 5.05 pF
     - 6.1 MHz
     - 5.8 MHz
     - 5.4 MHz
   * - M6 current and gm
     - 8.6 uA, 194 uS
     - 6.6 uA, 183 uS
     - 9.9 uA, 171 uS

M1 keeps 0.20 V of drain-source voltage at fast_hot, against 0.26 V in the
first cut (note 2.1). The dc bench prints it at every corner.

2.9 Trim search without a solution at slow_cold
-----------------------------------------------

With an intermediate netlist (R1 three strings of eight, R2b 25, R2a 24
and one fine segment) the trim search failed at slow_cold, code 8: at 27 C
every step of the operating-point search, the transient included, found no
solution, and the sweep had 12 of 13 temperatures. The bench failed, as it
must. A netlist with R1 two strings of nine, R2b 34 and R2a 19 and one fine
segment, tried for its smaller resistor array, failed the same way at
code 10. Neither is the netlist signed off, whose search solves at every
corner, but the hazard of note 4.3 remains.

2.10 Input pair out of saturation at fs and 125 C
-------------------------------------------------

With the kit's fs models the lvt pair's gate-source voltage is least and
the NMOS gates are highest, so at fs, 1.62 V and 125 C the second cut left
M1 0.110 V and M2 0.123 V of drain-source voltage (tail 0.583 V, d1
0.472 V, x 0.460 V). VREF at code 8 fell 8.1 mV from 110 to 125 C, and
tc_trimmed read 68.4 ppm/C there (trim bench, schematic), against the
specification's 50. In weak inversion each half's current carries the
factor 1 - exp(-VDS/VT), so both halves must keep enough drain-source
voltage that the factors stay equal. The project's rows pair_headroom (at least 0.2 V
on M1 and M2) and tail_headroom (at least 0.15 V on M5) hold the least
over the trim search's 13 temperatures at every corner of the schematic
configuration (headroom bench).

Fix, from x and d1 and not from the tail:

* M6 is nfet_01v8_lvt at l 1 (was nfet_01v8 at l 2, same w). x is M6's
  gate and M2's drain, and falls by about 0.1 V.
* The mirror is l 2 at w 640 (was l 4 at w 320), so its area stays
  1280 um2 a side, and its degeneration is three strings of eight units a
  side, 9.5 kOhm (was two strings of twelve, 21 kOhm), on the same 24
  units. d1 falls by about 0.12 V.

x and d1 now sit within 4 mV of each other at 125 C at every corner (13 mV
at tt and 27 C on the extracted core), so the mirror's two sides see
nearly the same drain voltage. M6 alone at lvt with the old mirror lowered
x but not d1, and the unequal drain voltages moved VREF at code 8 down by
10 to 12 mV at fast_hot. Lowering d1 by the degeneration alone (six
strings of four, 2.4 kOhm) also met the rows at fs_hot and fast_hot but
raised the noise at slow_cold and 125 C from 265 to 333 nV/rtHz, so the
mirror's shorter length takes part of the drop instead. The tail is
unchanged. The planted fault m6_standard_threshold puts M6 back to the
standard threshold and leaves M2 0.129 V at fs_hot.

2.11 Headroom at the five corners
---------------------------------

The least drain-source voltages at code 8 over -40 to 125 C are given
below, before and after the fix of note 2.10 (headroom bench, schematic,
``signoff sim signoff/lectern_bandgap_schematic.toml headroom --corner
C``). The pair's least falls at 125 C and the tail's at -40 C at every
corner, and x and d1 are given at 125 C.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - M1 (V)
     - M2 (V)
     - Tail M5 (V)
     - x (V)
     - d1 (V)
     - Netlist
   * - tt
     - 0.267
     - 0.278
     - 0.495
     - 0.440
     - 0.451
     - before
   * - tt
     - 0.391
     - 0.387
     - 0.496
     - 0.330
     - 0.327
     - after
   * - slow_cold
     - 0.333
     - 0.349
     - 0.241
     - 0.444
     - 0.460
     - before
   * - slow_cold
     - 0.454
     - 0.452
     - 0.242
     - 0.341
     - 0.338
     - after
   * - fast_hot
     - 0.202
     - 0.207
     - 0.748
     - 0.437
     - 0.443
     - before
   * - fast_hot
     - 0.328
     - 0.324
     - 0.749
     - 0.319
     - 0.316
     - after
   * - sf_cold
     - 0.425
     - 0.436
     - 0.188
     - 0.413
     - 0.424
     - before
   * - sf_cold
     - 0.552
     - 0.549
     - 0.189
     - 0.299
     - 0.296
     - after
   * - fs_hot
     - 0.110
     - 0.123
     - 0.450
     - 0.460
     - 0.472
     - before
   * - fs_hot
     - 0.226
     - 0.227
     - 0.451
     - 0.354
     - 0.355
     - after

What the fix moved is given below. The loop, PSRR, noise, dc and extracted
spread figures are from the extracted core (``signoff sim
signoff/lectern_bandgap.toml BENCH --corner C`` after ``make extract``);
M6's current and gm are its least over the headroom bench's 13
temperatures on the schematic, read from the device in a copy of that
bench's deck; tc_trimmed is the trim bench on the schematic, and the model
terms are the model bench at tt.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Figure
     - Before
     - After
   * - M6 least gm, tt / slow_cold / fast_hot (125 C)
     - 140 / 114 / 171 uS
     - 156 / 127 / 190 uS
   * - M6 least gm, sf_cold / fs_hot (125 C)
     - 137 / 124 uS
     - 152 / 139 uS
   * - M6 current at 125 C, slow_cold / fast_hot
     - 6.5 / 9.9 uA
     - 6.5 / 9.9 uA
   * - Phase margin, tt / fast_hot
     - 97.6 / 87.4 deg
     - 99.0 / 89.6 deg
   * - Gain margin, tt / fast_hot
     - 15.8 / 11.5 dB
     - 17.6 / 13.3 dB
   * - Loop gain at 1 kHz, tt / fast_hot
     - 38.0 / 30.0 dB
     - 36.1 / 32.1 dB
   * - PSRR at 1 kHz, slow_cold
     - 57.1 dB
     - 64.1 dB
   * - Noise at 1 kHz, slow_cold, -40 / 27 / 125 C
     - 237.0 / 250.0 / 265.4 nV/rtHz
     - 254.6 / 269.0 / 289.2 nV/rtHz
   * - Model noise of the mirror at 1 kHz, tt
     - 56.3 nV/rtHz
     - 94.0 nV/rtHz
   * - Model spread, mirror term / sum, tt
     - 0.893 / 2.268 mV
     - 1.221 / 2.416 mV
   * - Spread, 30 samples, schematic / extracted
     - 2.09 / 2.36 mV
     - 2.46 / 2.14 mV
   * - VREF at code 8, tt / fast_hot (dc bench)
     - 1.2279 / 1.2214 V
     - 1.2277 / 1.2229 V
   * - tc_trimmed at fs_hot (best code)
     - 68.4 ppm/C (9)
     - 24.1 ppm/C (8)

After the fix tc_trimmed is 24.2, 23.2, 23.4, 24.3 and 24.1 ppm/C at tt,
slow_cold, fast_hot, sf_cold and fs_hot, with best codes 8, 8, 7, 7 and 8,
the least trim step 2.65 to 2.66 mV and the largest 3.13 to 3.15 mV. The
spread figures of one seed on the two netlists are separate samples (note
2.4). The mirror's share of the noise grew because its degeneration is
less than half of what it was, and the stretch spread of 3 mV stays met on
both netlists. settle_offset reads 10.6, 13.1 and 7.9 us at tt, slow_cold
and fast_hot, and the planted fault startup_without_x_clamp still fails it
at slow_cold (400 us on the slow ramps). The startup bench settles in 13.3 and
3.6 us on the 1 us ramp at slow_cold and fast_hot, with one kick on both
ramps.

3. Start-up
===========

3.1 Kick too strong for the x clamp
-----------------------------------

The first start-up pulled pbias with a w 1, l 1 device. M5's tail current
then overwhelmed the x clamp, x rose to 1.2 to 1.5 V, M6 sank M7's current,
and VREF stayed at 0.43 to 0.47 V at tt and ff with the kick still on.
Fix: the pbias pull-down is w 0.42, l 8, a few microamps, and the x clamp is
w 4, l 0.5.

3.2 Release point
-----------------

While VREF is below a Q1 base-emitter voltage at nanoamps, nodes A and B
both follow VREF and the pair sees only its own offset. The sense inverter
releases at 0.62 to 0.90 V over ss, tt and ff, 1.62 and 1.98 V, -40 to
125 C (a weak long NMOS against a small PMOS whose gate is also on VREF).
That lies above the base-emitter voltage at nanoamps at each temperature and
below 1.1 V. The offset case is a row of its own (``settle_offset``).

3.3 Relaxation cycle at 1.98 V and -40 C
----------------------------------------

The noise bench at fast_hot and -40 C never reached its operating point. A
restart at ff or tt, 1.98 V and -40 C showed VREF cycling between 0.5 and
1.45 V with a period of about 6 us. The sense inverter's pull-up (w 2, l 4)
dumped its channel charge into the sense node as it turned off, driving
sense above vdd, so the kick held x low until VREF passed 1.2 V, although
the inverter's DC trip there is 0.81 V. VREF overshot while x was held, the
feed-forward capacitors lifted node B 0.1 V above node A, the loop then
drove M6 hard and VREF fell below the trip, which started the kick again.

Fix: a small pull-up (w 0.42, l 2) against an NMOS of w 0.42, l 8, and two
inverters between sense and the kick devices. A restart and a 1 us supply
ramp then settle at all 12 crossings of ss, tt and ff, 1.62 and 1.98 V,
-40 and 125 C, in a hand run on the transistors (not a row of the
configuration).

3.4 Restart with mismatch
-------------------------

A restart from the zero state was run on the 30 mismatch samples at tt. In
sample 6 VREF did not settle: it hovered between 0.72 and 1.0 V for 20 us
while the kick fired now and then, and in 9 of 30 samples ngspice's
transient stopped on "timestep too small". Node B stood 40 mV above node A.
While VREF rises from zero the pnp carry nanoamps, so each node follows VREF
through its feed-forward capacitor against the pair's 34 pF of gate, and
the 4.1 pF on node B against 1.5 pF on node A lifted B over A. The loop took
that for a VREF above its target and pulled it back into the start-up.

Fix: both feed-forward capacitors are 1.5 pF. All 30 samples then restart
in 2.5 to 2.9 us (hand run of the restart bench on mismatch), and the phase
margin at tt falls from 106 to 88 degrees (79 at fast_hot). The case is a row of its own
(``restart_mismatch``). A release point set higher instead (pull-up w 0.42,
l 1 against w 0.42, l 16) started sample 6 but failed at tt, -40 C with 1.62
and 1.98 V, and was not kept.

3.5 A start-up that never came was no figure
---------------------------------------------

The planted fault that removes the x clamp left VREF at 0.01 V, and the
settling script then stopped with an error. Sign-off counts a bench that
gives no value as a crash, not a catch, so the fault failed. A well-formed
record in which VREF never settles is a measured failure: the script now
prints the record's length after the supply is up as a lower bound on the
settling time, with a line that says so, and still fails on a missing or
garbled record.

3.6 Kick fired again after its release
--------------------------------------

On a 1 us ramp at fast_hot the kick released at VREF 0.98 V and fired again
55 ns later, with VREF down at 0.78 V. On slow ramps it released with VREF at
0.07 to 0.47 V (design review, RV3), because the sense inverter's trip
followed vdd.

Two causes were found. The pull-up of the sense inverter had its gate on
VREF, so its current, and with it the trip, followed vdd - VREF. The pbias
pull-down let M7 deliver tens of microamps, so VREF rose at about 7 V/us;
each feed-forward capacitor then fed about 10 uA into its branch, and on
node b that current through R1 lifted b 0.1 V over node a. On release the
loop read this as VREF too high, x rose to 0.65 to 0.69 V and M6 pulled
VREF down. A first rework that only raised the release to 1.19 V made it
worse: VREF fell to 0.56 V after the release and the kick fired a second
time.

Fix: the sense NMOS MS2 (w 1, l 4, whose gate at 1 uA moves by only 60 mV
from -40 to 125 C) sees VREF through a 90 and 210 kOhm divider while the
kick is on, and all of VREF once it is off and the divider's switch XMD is
open. While the kick is on, MSH and a 1 MOhm resistor add about 0.5 uA to
the pull-up, which varies with vdd far less than the old pull-up did. The
pbias pull-down has 1 MOhm in its source, which limits the kick to about
1 uA, the bias branch's own current. Note 3.9 gives the reasons for the
resistor type and for XMD's width. The table below gives the switching
points of the start-up alone, with VREF swept slowly from 0 to 1.3 V and
back (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Release at 1.62 / 1.8 / 1.98 V (V)
     - Re-arm at 1.62 / 1.8 / 1.98 V (V)
     - Supply current once up (nA)
   * - tt, 27 C
     - 1.047 / 1.062 / 1.076
     - 0.543 / 0.600 / 0.646
     - 3.2 to 4.9
   * - ss, -40 C
     - 1.117 / 1.128 / 1.141
     - 0.550 / 0.624 / 0.675
     - 3.2 to 4.1
   * - ss, 125 C
     - 0.997 / 1.015 / 1.037
     - 0.537 / 0.588 / 0.631
     - 3.3 to 10.7
   * - ff, 125 C
     - 0.962 / 0.983 / 1.009
     - 0.529 / 0.577 / 0.619
     - 3.4 to 17.5
   * - ff, -40 C
     - 1.077 / 1.091 / 1.103
     - 0.532 / 0.602 / 0.652
     - 3.2 to 4.0
   * - sf, 27 C
     - 1.006 / 1.020 / 1.035
     - 0.504 / 0.562 / 0.608
     - 3.2 to 4.4
   * - fs, 27 C
     - 1.086 / 1.102 / 1.117
     - 0.583 / 0.638 / 0.683
     - 3.2 to 6.3

With the whole circuit (schematic core) the kick fired exactly once on
1 us, 10 us, 1 ms and 10 ms supply ramps and on a restart, at each of the 12
crossings of ss, tt and ff, 1.62 and 1.98 V, -40 and 125 C. On the 1 us
ramp and the restart it released at VREF 0.94 to 1.17 V, and VREF settled
in 2.3 to 7.7 us. After the release VREF rises on to 1.34 to 1.45 V before
the first stage brings x up through Cc. On the extracted core the restart
fired once and settled in 4.4 to 5.0 us on each of 30 mismatch samples at
tt, and the offset bench's cases settled at tt, slow_cold and fast_hot.

Below the supply range the release comes earlier. On a 1 ms ramp the kick
fires as vdd passes 0.56 to 1.01 V and releases with VREF at 0.86 to
0.99 V, when vdd is 0.90 to 1.05 V and VREF within 0.11 V of it, because
the sense's pull-up currents fall with vdd. On a 10 ms ramp the release
comes at 0.86 to 0.95 V, except at ff, 1.62 V and -40 C, where it came at
0.68 V with vdd at 0.99 V. VREF cannot come much nearer its working value
at such a supply, and it then follows vdd up. The offset bench holds this
case with a 10 ms ramp. The startup bench counts the kick's pulses
(``startup_kick_once``, and ``restart_kick_once`` on the restart).

3.7 Restart from a state above the supply
-----------------------------------------

The restart bench stepped vdd from 0 to its value in 0.2 ns under ``uic``,
with pbias preset to vdd. The step coupled pbias to 2.9 to 3.4 V for up to
0.55 us (design review, RV4), so the run did not start from the
zero-current state with the supply up.

Fix: the supply stands at vdd from t = 0 and the transient runs without
``uic``. Its operating point is solved with VREF and x at 0 V, pbias at vdd
and the start-up's sense node at 0 V, and every other node at its DC value;
the holds are released at t = 0. The bench prints the highest node of its
first microsecond and its excess over vdd, which the row
``restart_node_peak`` holds to 50 mV. The excess is 1.4, 1.8 and 2.5 mV at
tt, slow_cold and fast_hot (extracted core), on the sense node and its
inverter's output as the sense node is let go.

3.8 The x clamp fault passed the restart row
--------------------------------------------

With the kick limited to 1 uA and the restart starting from a consistent
zero state, where x left to its DC value sits at 0.3 mV (tt), the start-up
without its x clamp MS4 still started: the restart settled in 6.9, 11.2
and 3.7 us at tt, slow_cold and fast_hot (extracted core). The clamp is needed
when x starts high. In the offset bench's restart from 0.3 V with x at
1.0 V, and on its 10 ms ramp, VREF did not settle within 400 us at
slow_cold without it. The planted fault is therefore judged on
``settle_offset``, and the design was left as it is.

3.9 False root in the start-up's divider
----------------------------------------

The first crossings run (crossings, section 4) found the supply bench at
ff, 1.62 V and 125 C ending with VREF at 1.76 V, above the supply, while
578 uA flowed back into the source. The divider of the rework was then two
res_xhigh_po bodies of 0.6 and 1.4 MOhm, and their middle node g carried
only MS2's gate. In the transient g went to 4736 V, a false root of the
kind in note 1.2.

Fix: the start-up's resistors are res_high_po, whose body is a plain
resistor without a false root. At its 325 Ohm a square the divider is 90
and 210 kOhm, which draws 4 uA from VREF while the kick is on and nothing
after it, and RH and RK are 1 mm long each. Two smaller replacements for RH
and RK were tried and not kept:

- two w 0.42, l 8 PMOS in series in place of RH stored enough channel
  charge to make the kick chatter at its re-arm point, as in note 3.3;
- eight w 0.42, l 8 NMOS in series in place of RK pulled so little with vdd
  below 1 V that a 10 ms ramp at ff, 1.62 V and -40 C released with VREF at
  0.62 V.

With the lower divider resistance, XMD at w 0.42 no longer closed the
divider firmly with vdd near 0.6 V at 125 C. The divider's ratio then rose
toward 1 and slow ramps released with VREF at 0.41 to 0.64 V. XMD is now
w 4, and the same ramps release at 0.85 to 0.91 V.

3.10 False root of the tap string in a restart
----------------------------------------------

On the extracted core, mismatch sample 3 of the restart at tt released the
kick at VREF 1.89 V, then drifted down to the re-arm point and cycled 11
times in 400 us. The unselected tap nodes tap3 to tap8 had jumped to -165
to -222 V in one 0.5 us step as VREF overshot, a false root of the kind in
note 1.5, and the loop could no longer hold VREF.

Fix: the restart bench holds its step to 0.1 us, and its record is 150 us,
which still shows a miss of the 100 us limit. All 30 samples then fired
once and settled in 4.4 to 5.0 us.

3.11 Tap string at a false root after the decoder changed
---------------------------------------------------------

Once lbg_trim's decoder came from the stock flow's netlist (37 cells, with
input and output buffers, against 20 before), the restart at fast_hot cycled
34 times and never settled, the restart with offset at fast_hot stayed at
VREF 0.71 V, and one restart_mismatch sample stopped with too small a time
step. In each, the tap string below the closed switch sat near -90 V, the
false root of note 1.5, from the first point of the run on. The decoder
only changed the solver's path. Fix: the restart's zero state also holds
every tap at 0 V while its operating point is solved, and the restart with
offset solves its operating point with VREF, nodes a and b and every tap
held at 0.3 V instead of starting from uic with the taps at zero. Restart at
fast_hot then settles in 3.8 us with one kick, and the restart with offset
in 3.4 us. The planted start-up fault still fails settle_offset at tt.

3.12 Supply ramps stopped by too small a time step
--------------------------------------------------

With the lock's sf_cold corner the startup bench stopped at 0.397 us of its
1 us ramp ("timestep too small" on the drain of lbg_trim's switch 14), and
at ss, 1.62 V, -40 C with passives low (crossing slow_cold_rc_low) at
0.501 us on node kick. Both were run again on the netlist of that time, with
the kit's body and the correction of note 1.1. The settling run, whose
largest step is 0.22 us, had left the physical path just before it
stopped: at sf_cold VREF was at 0.50 V with vdd at 0.66 V, at
slow_cold_rc_low vdd read -23 V, VREF -255 V and kick -17 V, and the step
then fell to 2.75e-19 s. The first microsecond of the same deck, run with
10 ns steps for the node peak, passed both instants with VREF at 25 to
30 mV, and the kick had not fired by 1 us in either run. So the kick did
not cycle as in note 3.3: a long step landed on a false solution of the
bodies with their correction (note 1.5), near 0.6 to 0.8 V of supply.

Fix: none in the benches' options. With the body as a plain resistor
(``lbg/res_xhigh_po.spice``) both runs finish with their 0.22 us steps:
sf_cold settles in 13.4 us and slow_cold_rc_low in 8.1 us, one kick each.
A simulation of the reference with the kit's own body must hold its step
to about 10 ns while the supply ramps.

4. Trim
=======

4.1 Switch leakage at low supply
--------------------------------

An off switch's gate sits only vdd - VREF above its source. At L 0.35 and
W 40 one switch leaked 2.0 nA at ff, 1.62 V and 125 C with 85 mV across it.
Fix: L 0.5 and W 60, which gives 0.31 nA there with the same on-resistance
(166 Ohm at ss and -40 C).

4.2 Trim step and temperature
-----------------------------

The step follows VT, since the trim moves the PTAT term. At slow_cold the
mean step is 2.07 mV at -40 C, 2.74 mV at 27 C and 3.76 mV at 125 C (trim
search run alone at slow_cold, schematic), so no segment size keeps it
inside 2.5 to 3.5 mV at both ends. Parts are trimmed at 27 C, so the trim search judges
the mean, least and largest step there, and prints the mean at -40 and
125 C as step_cold_mv and step_hot_mv.

4.3 Operating points in the trim search
---------------------------------------

A continued temperature sweep fell into the false solutions of note 1.2 at
several codes, and in ngspice's HSPICE mode, which sign-off sets, each
sweep point then became a transient of its own. A transient from zero at
every point stalled for 600 s at code 0 and 27 C, and at code 15 and
-25 C, where the restart cycles (note 3.4). The trim search now takes one
operating point for each of 13 temperatures (-40 to 125 C in 15 C steps,
with 27 C): Newton from the nodeset guesses, then source stepping, then the
transient, each only where the one before lands outside the working region.

4.4 Best code with the body's coefficient
-----------------------------------------

With the body's temperature coefficient restored the core's current rises
faster with temperature, so less PTAT voltage gives zero TC. The best code
fell from 13, 15 and 12 to 3, 4 and 1 (tt, slow_cold, fast_hot; trim
search on the schematic), with mismatch of about five codes at 3 sigma
still to come. Fix: R2a gets a 23rd unit and one tap-sized segment, which
lowers VREF at code 8 by about 14 mV, and the tap segments grow from
l 2.43 to 2.6 um so the least step stays above 2.5 mV. The best code is now
8, 10 and 7, and the project's row trim_centre holds it within codes 5 to
11.

4.5 An operating point that fails outright
------------------------------------------

At ff, 1.62 V and 125 C (crossings run) code 14 of the trim search lost its
27 C point. The first ``op`` there found no solution at all and left a plot
with no node in it, so reading VREF failed, the search's tests on its
figures failed with it, and neither source stepping nor the transient was
tried. Fix: after every ``op`` of ``bench/op_search.spice`` the figures
start at zero before VREF, x and tap0 are read, so a failed ``op`` leaves
them outside the working region and the next step runs. The same crossing
then gave all 16 codes at all 13 temperatures.

4.6 Each temperature from the nodesets
--------------------------------------

With the decoder from the flow, the trim search at slow_cold found tap0 at
-5996 V at 50 C and code 3 in every step of the operating-point search,
although the same point solved alone. Each op starts from the solution of
the temperature before. Resetting the circuit before every temperature
mended code 3, but code 10 at 20 C then failed both stepping steps from the
nodesets and its transient stalled beyond the 600 s guard, and code 15 at
5 C did the same from the point before. In both, the stepping that failed
went on into ngspice's own transient operating point, which stalled. Fix:
at each temperature the trim search runs its two stepping steps from the
point before, then resets the circuit and runs them again from the
nodesets, all with ngspice's own transient turned off, and only then the
explicit transient. A reset keeps the run's mismatch draw. Every code then
solved at all three corners (trim bench, 4 min for the three corners). The
model bench sweeps the whole reference with the same deck.

4.7 A bounded trim search
-------------------------

The trim search keeps the stages of note 4.6 with ngspice's own transient
turned off in each, and ends with the bounded transient of note 1.7. Each
of its 13 temperatures prints the search's count, a code whose run prints
another number of counts fails, and a search with any point from the
transient prints ``op_transient`` and fails without figures. The
transient's point limit and the deck's saves are deleted together, so the
saves are made again after it. At sf_cold and fs_hot (trim search,
schematic) every point solved without the transient, in 179 and 182 s.

5. Drawn core
=============

5.1 Pair fingers too wide for the latch-up rule
-----------------------------------------------

The pair was first drawn as 20 fingers of w 50 um a side. Magic's full
rules found 37 errors of LU.3, which needs every p-diffusion within 15 um
of an n-tap, on the strip alone. Fix: 40 fingers of w 25 um a side, the
same 1000 um and L 4 um, with an n-tap ring around the strip.

5.2 The extraction needed the netlist it writes
-----------------------------------------------

In a clean clone ``signoff extract signoff/lbg_core.toml`` stopped, because
that configuration signs off on the annotated netlist, which the
annotation writes from the extraction. Fix: the extraction runs from
``layout/extract.toml``, the same library without the annotated netlist,
and ``make extract`` annotates its result.

5.3 No row order both matched alpha and cancelled the row's centroid
---------------------------------------------------------------------

The second cut draws the pair (80 fingers a side) in four rows of ten
two-finger units a side. Within one row no order keeps alpha equal and
also puts both devices' centroids at the row's middle: the A positions
would have to sum to 95, which needs 22.5 units in the first half. Swapping
the devices in alternate rows would equalise alpha by construction, and
would also hide the planted fault with the dummies at one end. Fix: every
row has the same order (units ABBABAABBABAABBABAAB, alphas equal to print precision),
and rows 1 and 2 are drawn mirrored, so the 1.71 um centroid offset within
a row cancels between the rows. The lde bench prints the first and second
moments of M1 against M2 and M3 against M4 along both axes, all zero.

5.4 Resistor exits offset twice
-------------------------------

The first LVS of the redrawn core found 18 resistors against 20: the exit
lanes of the strings to a, b, c and vref were offset by the array's origin
although their x was already absolute, so those strings were open. Fix:
the lanes take the absolute x.

5.5 Implant and cut spacing of the new rows and rings
-----------------------------------------------------

Both DRC decks found four kinds of error in the first redrawn core. The
guard rings' side cuts overlapped the corner cuts (licon.1, ct.1, mcon.1),
the stacked pair rows' n-tap implants were 0.11 um apart (nsdm.1), the
mirror strips' p-tap implants 0.05 um apart (psdm.1), and the MIM bottom
plate lay 0.8 um from the vss bus (capm.2b_a, capm.11). Fix: side cuts
stop short of the corners, pair rows are 0.3 um apart with n-well in the
gap, mirror strips 0.65 um apart, and the buses start 1.5 um plus half a
wire above the plate.

5.6 Area of the compact floorplan
---------------------------------

The first floorplan with the larger devices was 69,100 um2, with the
resistors in a grid of 7 by 17 units. Five rows of resistors gave
62,140 um2, and the capacitors' islands beside the plate, c rising between
the pnp array and the mirror, and a bus pitch of 0.8 um gave 59,399 um2 for
119 units. The re-centred branches of note 2.6 then took the array to 144
units, a grid of 5 by 29 and 66,964 um2, because the core's width follows
the grid. Six rows of 25 with the first channels gave 64,975 um2, since
the inner channels needed 13 to 29 met1 tracks. Fix: met1 tracks at a
0.5 um pitch, 0.4 um from the poly edge, and the tracks that do not fit on
met1 run on met3 over the channel and the heads, never over a body. The row
pitch fell from 21.7 to 16.5 um, and the core is 57,655 um2 (row
core_area, at most 60,000 um2). A first met3 version ran about 1.5 um onto
the bodies at the array's sides and covered them unevenly. It was not kept.

5.7 Centroids on an even number of rows
---------------------------------------

With an even column count R2a's 23rd unit had no centre slot and its
centroid sat 0.142 um off, so the grid takes an odd number of columns. With
six rows no slot is its own mirror in y either, and R2a (19 units) and R2b
(35) both have odd counts. They share one mirrored pair of slots at the
middle of the centre column, which makes x exact and leaves y off by half a
row pitch over the count: R2a 0.43 um and R2b 0.24 um. R1 and the
degeneration are exact.

5.8 Noise contributors blind on the extracted core
--------------------------------------------------

Magic numbers the extracted devices X0, X1 and so on, so the noise bench's
grouping by instance name listed single units and fingers, which carried 9
to 17 % of the power, and never the pair or the mirror (design review,
RV20). Fix: an extracted cell's devices are grouped by kind and terminal
nets (MOS fingers by model, gate, bulk and drain and source nets, pnp by
emitter, resistor units joined along nets that only two unit ends meet),
and each group takes the name of the schematic element that the same
grouping of the schematic puts under its key. R2a's end net was not
labelled in the first drawing, so R2a, its fine segment and the top tap
segment showed as one group. The compact core labels r2a_fine, and R2a is
listed on its own.

5.9 core_dvbe out of its window after the re-centring
------------------------------------------------------

The core-alone row held the drop across R1 within 40 to 80 mV with vref at
the first cut's 1.2069 V. With Q1 at 1.6 times Q8's current the drop is
VT ln 13 rather than VT ln 8, and the drawn core gave 89.4 mV at
fast_hot, out of the window though the core was sound. Fix: the bench holds
vref at the new typical 1.2274 V and the window is 45 to 96 mV (54.2, 69.1
and 91.7 mV at slow_cold, tt and fast_hot). A schematic with one of the
three R1 strings removed gives 77.0, 98.2 and 130.2 mV, still out of the
window at tt and fast_hot, which is what the row is for.

5.10 A row of the layout's geometry in the datasheet
----------------------------------------------------

``doc/figures.py`` stopped on the run with core_area, because sign-off
writes that figure's place as "the bounding box of lbg_core", which names
no corner. Fix: such a figure is read as holding at no corner, shown once
for every corner column and judged against its limit. A place that names
neither a corner nor a bounding box still fails.

5.11 Datasheet figures at corners of one configuration only
------------------------------------------------------------

With sf_cold and fs_hot in the schematic configuration alone,
``doc/figures.py`` stopped on the sign-off run with "'fs_hot' names no
corner of tt, slow_cold, fast_hot": every table took the main
configuration's three corners, and the schematic benches' run folders
named two more. Fix: the row and figure tables take the corners of every
configuration, the main one's first, and a cell at a corner that its
configuration does not run reads "not run". The PSRR, model, dip and
current tables keep the corners of the configuration that they read.

5.12 Crossings cells read as references
---------------------------------------

The crossings record's cells quote run paths such as
``slow_cold_temp_-40.0/command.log``, which reStructuredText reads as a
reference to an unknown target, so the document did not build cleanly.
Fix: ``bench/crossings.py`` escapes underscores, asterisks, bars and
backquotes in every figure and row cell.

6. Model
========

6.1 VBE away from the core's current path
-----------------------------------------

The model first fitted VBE(T) = VG0 - (T/T0)(VG0 - VBE0) - eta VT ln(T/T0)
with one ideality at a fixed current. It missed the Q1 and Q8 cells'
simulated VBE by 0.3 to 0.7 mV, because the W0p68L0p68 devices reach their
high-injection knee at a few microamps and the card's NF drifts with
temperature. The error in VBE1 - VBE8 was about 0.5 mV, several trim codes
at VREF. Fix: the cells are simulated along the core's own current, which
rises with temperature over the resistors' coefficient (about 3.4 to 9 uA),
at two currents 1.5 times apart, and the fit carries a (T - T0)^2 term and
an ideality that follows temperature. The residual is about 40 uV. VG0 and
eta then lose their physical values and are only fit parameters.

6.2 The amplifier's own offset drifts with temperature
------------------------------------------------------

With node a held exactly at node b, the model put the centre code at 6 (tt)
and 3 (fast_hot) on the schematic, where the trim search found 8 and 7.
The whole reference shows node a minus node b moving from -0.22 to
+0.32 mV over -40 to 125 C at tt on the extracted core. The loop's offset
gain of about 10.4 makes that 5.6 mV at VREF, about 23 ppm/C before trim,
against the plan's budget of 5 ppm/C. Fix in the model: a block run of the
core's pair, mirror and degeneration with lbg_amp, lbg_bias and
lbg_startup as drawn, node a held and node b fed from vref through a
divider of the kit's units, measures the offset over temperature. It agrees
with the whole reference within 10 uV, and the model's TC at code 8 is then
7.1 ppm/C against the transistors' 6.7 ppm/C at tt. The circuit is
unchanged, because the trim takes the drift out (tc_trimmed 6.7 ppm/C).

6.3 Pair noise at a fixed current
---------------------------------

The pair's and mirror's block runs were first biased at 5 uA a side. At
fast_hot the tail gives 15.9 uA, so the model read 1.63 dB above the
transistors there. Fix: the blocks run at half the tail current that
lbg_bias and the tail device give at the same corner (4.96 uA at tt,
7.95 uA at fast_hot). The model now agrees within 0.2 dB at all three
corners.

6.4 An operating point that failed at a cold corner
---------------------------------------------------

While the model's best code was 7, the model bench's run of the whole
reference at code 7 on the extracted core at slow_cold found no operating
point at 27 C: Newton stopped at a singular matrix on a pnp emitter, and
the transient operating point stopped with its time step too small. The
bench failed, as it must. With the model's VBE and offset corrected the
best code there is 10, which solves, so the case is no longer run. The
sweep has since gained the reset of note 4.6, which was not tried on this
case.

6.5 Block decks without a silent transient
------------------------------------------

The model bench's block decks (VBE and resistors over temperature, the
amplifier's offset) solve their operating points with ``dc`` and ``op``
alone. ngspice's own transient operating point used to follow any that
failed, unseen. It is now off in every run, as in note 1.7, and the bench
prints ``op_transient`` over all its runs. At sf_cold, where the bench had
found a false operating point at code 8 (tap0 outside 0.5 to 1.5 V), it
ran to its figures in 34 s with none (model bench, schematic).

6.6 The amplifier's offset fit at fs_hot
----------------------------------------

At fs_hot (fs, 1.62 V, 125 C, passives low) the model bench stops with
"offset fit misses a temperature by 187 uV". The amplifier block's offset
runs smoothly from -432 uV at -40 C to 165 uV at 110 C and then jumps to
918 uV at 125 C, where the input pair leaves saturation (design review
RV31), and the cubic of the model cannot follow it within its 20 uV.
The bench fails, as it must, and has no fix in the bench: the pair's
headroom is mended in the circuit. The same run at sf_cold and tt passes
(model bench, schematic). With the headroom of note 2.10 the model bench
runs at all five corners of the schematic configuration, and its centre
code is 7 at fs_hot (sign-off run, schematic).

7. Trim logic
=============

7.1 Core too small for the power grid
-------------------------------------

A core of 30 um stopped the stock flow's pdngen (PDN-0185), because the
platform's met5 straps need about 29 um of core. Fix: a 50 um die with a
40 um core, 37 % used by the decoder's 37 cells.

7.2 Slow Liberty corner
-----------------------

At 1.60 V the sky130_fd_sc_hd cells are slower at -40 C than at 100 C
(0.73 against 1.00 ns of setup slack on the routed netlist). The flow's slow
corner is therefore ss_n40C_1v60, and the fast corner ff_n40C_1v95.
