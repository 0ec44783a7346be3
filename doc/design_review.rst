=============
Design review
=============

The plan was reviewed before and during the build. The first review worked
cases by hand from the kit's model cards (DR1 to DR8); the second read the
plan against the specification (SR1 and SR2). The first circuit was then
simulated outside the sign-off configuration, at more crossings and with
every resistor body's coefficient and noise restored (RV1 to RV6), and the
plan for the drawn core was read against the sign-off manual, the cards and
Magic's technology file (RV7 to RV10). Once every locked row was met, the
signed-off reference was read netlist by netlist and polygon by polygon
and its benches were run again outside the configuration (RV11 to RV20).
The plan for the second cut was then read against the model's offset terms
and the last run's figures (RV21 to RV25), and the plan for the third cut
and the drawn IP against the netlists and the design notes (RV26 to RV30).
The second cut was run again from a clean clone and outside the
configurations, at more crossings and mismatch draws (RV31 to RV36), and
the plan for running every bench at five corners was read against the
benches and the design notes (RV37 to RV41). Each finding below changed the
plan, and the fix column says where the circuit does not carry the fix
yet. The last column names the bench or run that covers it, and says
plainly where nothing covers it yet. Figures come from the sign-off runs
of this revision (``make signoff``): the schematic configuration for trim,
spread on the schematic, settling and supply current, the extracted core
for the other rows.

1. Findings and their fixes
===========================

The table gives each failing case, its severity, the fix as built, and the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - DR1
     - The W0p68L0p68 card gives VBE1 of 0.75 V at 27 C, so R2/R1 of 9.5
       puts VREF at 1.29 V, with 130 to 170 ppm/C left at the best code.
     - breaks vref_typical, vref_corners, tc_trimmed
     - R2/R1 = 8.0 (R1 10.66 kOhm, R2b 85.2 kOhm), R2a re-centred for the
       body's coefficient (RV1); VREF 1.192 V at tt.
     - dc at every corner (vref_typical, vref_corners). The trim search
       prints best_code, which the project's row trim_centre holds within
       codes 5 to 11 (7 to 10).
   * - DR2
     - Tapping R2b moves VREF 0.82 to 0.86 V per unit change, a 10 mV step.
     - breaks trim_step
     - R2a is tapped, 16 segments of 0.95 kOhm, and VREF rises with the
       code.
     - trim at every corner: trim_step, and the project's rows
       trim_step_least and trim_step_most on every one of the 15 steps (SR2).
   * - DR3
     - A standard pfet_01v8 switch at ss and -40 C leaves 60 to 77 ppm/C
       after trim; a switch in both branches raises R2/R1.
     - breaks tc_trimmed
     - One pfet_01v8_lvt switch, w 60, l 0.5, wells at vref, in R2a only:
       166 Ohm at ss and -40 C, 39 to 45 Ohm of drift over -40 to 125 C
       (lbg_trim block runs).
     - trim prints ron_cold_ohm and ron_hot_ohm at every corner; tc_trimmed.
   * - DR4
     - lvt pair at fast_hot: an ordinary NMOS mirror leaves the pair out of
       saturation; at slow_cold the tail has 0.09 to 0.17 V.
     - breaks vref_corners, psrr_1k, settle, restart at fast_hot
     - Pair w 1000, l 4 in weak inversion; lvt load mirror w 160, l 4 with
       21 kOhm degeneration; x at 0.42 V at fast_hot, tail 0.17 V at
       slow_cold.
     - dc prints vds_pair_a_v, vds_pair_b_v, vds_tail_v and x_v at every
       corner. The crossing at fast and hot with 1.62 V was run once by hand
       on the block (VREF 1.194 V, M1 0.25 V); it is not a row.
   * - DR5
     - At 3 uA a side the pair and an unbudgeted mirror give about
       420 nV/rtHz at the slow corner and 125 C.
     - breaks noise_1k
     - 5 uA a side, degenerated mirror; 303.6 nV/rtHz at slow_cold and
       125 C with the bodies' 4kTR restored, extracted core.
     - noise at -40, 27 and 125 C at every corner, with the five largest
       contributors, grouped by schematic element, in its post log.
   * - DR6
     - 20 to 35 pF of pair gate on node B and the mirror's pole leave 36 to
       58 degrees at a 300 kHz crossover; M6 starves at fast_hot.
     - breaks phase_margin
     - Feed-forward 1.5 pF across each of R2a and R2b (equal, for the
       start-up; design notes 3.4), Cc 6.8 pF with Rz 20 kOhm, M7 twenty
       units (20 uA).
     - loop at every corner (phase_margin), with gain margin, unity-gain
       frequency and loop gain at 1 kHz.
   * - DR7
     - M6 at the mirror's overdrive gives a stage-2 gain of 1 to 2, and loop
       gain at 1 kHz of 30 to 41 dB.
     - costs psrr_1k margin
     - M6 w 128, l 2 in weak inversion, 124 to 230 uS. The loop gain at
       1 kHz is still 33.2 to 39.1 dB against the 44 dB budget: the pair's
       output conductance and the 43 kOhm load on vref set it.
     - loop prints loop_gain_1k_db; psrr at every corner. The 44 dB budget
       is not met; psrr_1k keeps its limit (67.7 dB at tt).
   * - DR8
     - ngspice drops res_xhigh_po's tc1 of -2.47e-3/K, so a code centred in
       simulation leaves silicon parts untrimmable.
     - breaks tc_trimmed in silicon
     - Confirmed by the one-resistor test. Every run restores the body's
       coefficient and 4kTR (RV1, now by the resistor model of RV35), and
       code 8 is centred with them.
     - tests/test_kit_resistor.py shows the bare kit's loss and holds the
       model to the card; tests/test_resistor_model.py the runs. The
       model bench prints the silicon centre code, held to codes 5 to 11
       on the schematic (row model_centre_code), and the trim yield.
   * - SR1
     - The start-up drove only pbias. With the pair's offset making node B
       look high while VREF is near 0.4 V, x rises, M6 sinks M7's current
       and VREF can stay low with the kick still on.
     - breaks settle and restart with mismatch
     - lbg_startup also holds x low (MS4) until VREF passes its release
       point, 0.62 to 0.90 V over process, supply and temperature.
     - offset_start at every corner: 1 mV of pair offset of either sign
       (above 3 sigma), a 1 ms ramp and a restart from VREF 0.3 V with M6
       on; row settle_offset. restart_mismatch restarts all 30 mismatch
       samples at tt, which first showed the feed-forward fault of design
       notes 3.4.
   * - SR2
     - The mean step (V15 - V0)/15 passes with the trim bits reversed or
       inner taps swapped, which jumps about 39 mV against the trim
       direction at code 8.
     - breaks the trim function, unseen by trim_step
     - The trim search prints the smallest and the largest of the 15
       successive steps.
     - trim at every corner: rows trim_step_least (at least 2.5 mV) and
       trim_step_most (at most 3.5 mV).

2. Findings on the first circuit and the drawn core
===================================================

The table gives the findings of the review of the first circuit (RV1 to
RV6) and of the plan for the drawn core (RV7 to RV10), with the fix as
built and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - RV1
     - With each res_xhigh_po body given the card's coefficient and 4kTR,
       the worst noise rises from 253.6 to 299.9 nV/rtHz and the best code
       falls to 3, 4 and 1, one code from the end at fast_hot.
     - breaks tc_trimmed in silicon; noise margin overstated
     - ``lbg/resistor.py`` wrote a correction beside every body of the
       netlist each run simulates, schematic or extracted, and now places
       the resistor model of RV35 in every run. R2a gained a
       23rd unit and one tap-sized segment, and the segments grew to l 2.6
       (design notes 1.1, 4.4). Best code 8, 10 and 7; worst noise
       303.6 nV/rtHz (slow_cold, 125 C, extracted core).
     - tests/test_kit_resistor.py (resistance at -40, 27 and 125 C
       within 0.1 % of the card, noise within 0.1 dB of 4kTR); every row
       re-run with the model; the project's row trim_centre.
   * - RV2
     - A second ``op`` of the search left the noise plot under another
       name, the deck's ``setplot noise1`` failed and the run was void.
     - a row silently unmeasured at crossings
     - The noise deck reads the plot that its analysis leaves current.
     - noise at every corner and temperature; the crossings run the noise
       bench at -40 C (doc/crossings.rst).
   * - RV3
     - The kick re-fires one to three times after its release on a 1 us
       ramp at fast_hot, and on a slow ramp releases with VREF at 0.07 to
       0.47 V. With the resistor correction, three of 30 mismatch samples
       of the schematic core restarted into a relaxation cycle of VREF
       between 0.70 and 0.93 V.
     - start-up margin; a restart that never settles
     - The sense NMOS sees VREF through a divider while the kick is on and
       all of VREF once it is off, so the kick releases at VREF 0.96 to
       1.14 V and re-arms only below 0.50 to 0.68 V; the pull on pbias is
       limited to about 1 uA (design notes 3.6).
     - startup counts kick pulses, held to exactly one at both ramps and
       every corner (row startup_kick_once), and so does restart
       (restart_kick_once); offset_start adds a 10 ms ramp; restart_mismatch
       settles every one of 30 samples (5.05 us worst).
   * - RV4
     - The restart bench stepped vdd from 0 in 0.2 ns with pbias preset to
       vdd, which threw pbias to 2.9 to 3.4 V.
     - the restart row measured an artefact
     - The supply is up from the start; the operating point is solved with
       VREF, x, pbias and the start-up's sense held at the zero state and
       every other node at its consistent value, and the holds are let go
       at t = 0.
     - restart prints the highest node over vdd in its first microsecond,
       held to 50 mV by the row restart_node_peak (2.5 mV worst).
   * - RV5
     - Contributors listed device by device hide a string of 27 bodies.
     - hides the second-largest source
     - The noise bench groups contributors by schematic element, units,
       fingers and strings as one, root sum of squares. R1 is the largest
       at tt and 27 C on the schematic core (113 nV/rtHz).
     - tests/test_noise.py: a string of two units ranks above a single
       larger device, in either order.
   * - RV6
     - Every multi-finger device carried sa = sb = 0.29 um, so no drawn
       stress reached the figures.
     - spread and VREF lack the layout's stress
     - The pair and mirror are one instance a finger in the schematic,
       each with the sa, sb and junctions of its place in the strip, read
       from layout/lde.py. The stress moves VREF by 0.16 mV at tt against
       the same core with no stress terms.
     - rows lde_alpha (0 %) and placement_vref (1.1921 V); the placement
       bench prints the shift.
   * - RV7
     - The mirror has four nets and the pair shares only tail, so an order
       finger by finger, or a dummy between the devices, joins nets or
       adds a transistor, which breaks LVS.
     - breaks LVS of lbg_core
     - ``layout/stack.py`` carries every diffusion's net and refuses an
       order that joins two; the pair in units of two fingers around a
       drain; the mirror as one strip a device, M3 M4 M4 M3; dummies with
       gate and both diffusions on one rail.
     - tests/test_stack.py (a joining order refused); LVS of the drawn
       core in signoff/lbg_core.toml (227 devices and 20 ports match).
   * - RV8
     - Magic writes no sa or sb, so the extracted core sits at SAREF; a
       script that stops when no order passes catches no layout fault.
     - the layout fault catches nothing; extracted rows lack stress
     - ``layout/annotate.py`` gives every extracted finger its drawn sa and
       sb, matched by terminal nets, and the core is signed off on that
       netlist. The lde bench always prints its best difference.
     - tests/test_annotate.py (every finger annotated; a missing, extra or
       unmatched finger fails); the layout fault pair_dummies_one_end fails
       lde_alpha (37.2 %).
   * - RV9
     - A layout key applies to every bench of its configuration, so the
       schematic rows would run on the extracted core.
     - mislabels four rows
     - signoff/lectern_bandgap_schematic.toml holds trim,
       mismatch_schematic, startup and supply, without a layout key, and
       includes the core's estimated wire loads.
     - both models configurations and the core's analog configuration in
       CI.
   * - RV10
     - Corrections written for the schematic miss the renumbered bodies of
       the extracted core, and the shunt keeps the isolated nodes quiet.
     - noise_1k passes falsely
     - Each run lists the bodies that ngspice built; a count that differs
       from the units found in the netlist simulated, or a unit path with
       no model body, fails it.
     - tests/test_resistor_model.py plants a unit left out, a unit left on
       the kit's body and a wrong path in whole ngspice runs.

3. Findings on the signed-off reference
=======================================

The table gives the findings of the review of the signed-off reference
(RV11 to RV20), with the fix as built or planned and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - RV11
     - When the kick lets go, VREF runs past its settled value before the
       first stage takes over through Cc, by 116 to 238 mV on the startup
       bench's 1 us ramp (1.430 V at slow_cold) and by up to 114 mV on a
       1 ms ramp. No row held it.
     - a 20 % overshoot on every fast start
     - Not built yet. A hand-over from the start-up to the loop that keeps
       VREF within 60 mV of its final value is planned.
     - Planned rows startup_overshoot, restart_overshoot and
       dip_overshoot. Nothing covers it yet.
   * - RV12
     - Above the loop's crossover of 126 to 247 kHz only the 5 pF load
       holds VREF, so PSRR falls to 17.7 to 19.0 dB at 1 MHz and keeps
       falling beyond it.
     - the ADC's reference follows supply noise near 1 MHz
     - Not built yet. A MIM reservoir at vref and less supply coupling
       into the output stage are planned, with the loop closed again.
     - Planned row psrr_1meg (at least 30 dB from 10 Hz to 1 MHz). Nothing
       covers it yet.
   * - RV13
     - The low-frequency PSRR is the remainder of two supply paths, the
       tail's and the stage-2 source's, that nearly cancel. At slow_cold
       the tail has 0.18 V and the remainder leaves 53.9 dB, 52.0 dB on
       one mismatch draw.
     - margin on psrr_1k, hidden by a cancellation
     - Not built yet. The two paths are to be stated in the design notes
       and the tail's headroom kept at slow_cold.
     - Planned row psrr_mismatch (psrr_1k over 30 mismatch samples at
       slow_cold). Nothing covers it yet.
   * - RV14
     - The gain margin is the thinnest stability figure, 12.3 dB at
       fast_hot and 10.9 dB on a mismatch draw at ff, 1.62 V and 125 C,
       and an output reservoir will move the output pole.
     - stability margin unguarded
     - Not built yet. The gain margin is to be kept when the output
       capacitance changes.
     - Planned row gain_margin (at least 10 dB at every corner, from the
       loop bench). Nothing covers it yet.
   * - RV15
     - Supply current spans 20.2 to 49.7 uA over the corners, 0.3 uA
       under the 50 uA limit at fast_hot, because every mirrored current
       follows the bias resistor's coefficient.
     - current budget, a corner 0.6 % from the limit
     - Not built yet. A tail current that varies less over temperature and
       process is planned, with M7 still carrying the core's current
       (RV25).
     - Planned row supply_current_corners (50 uA at every corner, from the
       supply bench). Nothing covers it yet.
   * - RV16
     - The stretch spread of 3 mV was missed on the extracted core with
       every seed tried (4.27 mV with the project's seed, 3.87 mV pooled
       over 90 samples). The pair and the pnp saturation currents were
       the largest terms.
     - vref_sigma_stretch unmet
     - pnp cells of 5 by 5 devices (Q1 25, Q8 200), the pair at 8000 um2 a
       side, the mirror at twice the area and its degeneration at four
       times, and Q1 run at 1.6 times Q8's current (R2a 0.62 of R2b, R1
       three strings of 14 units), which lowers the loop's offset gain to
       9.4.
     - vref_sigma_stretch on both netlists with the project's seed
       (2.09 mV extracted, 2.04 mV schematic). Design note 2.4 gives seeds
       7 and 13 (1.87 and 2.12 mV extracted, 2.04 and 2.06 mV schematic).
   * - RV17
     - The pair was one strip of 80 fingers 359.8 um long, which set the
       core's width and left 29 % of its box empty. The mirror's order
       M3 M4 M4 M3 cancels a linear gradient but not a quadratic one.
     - area and the mirror's second-order matching
     - The pair is placed in cross-coupled rows, each a stack whose order
       keeps alpha matched, and the mirror's strips in an order that
       cancels second-order gradients.
     - lde_alpha (0 %). The lde bench prints each matched pair's first and
       second moments along both axes, all zero. Row core_area holds the
       core's box to 60,000 um2 (57,655 um2).
   * - RV18
     - No p-tap ring surrounded the pair's n-well or the resistor array,
       and the feed-forward MIMs had a and b on their bottom plates over
       bare substrate.
     - substrate noise into tail, a and b
     - p-tap rings around every n-well but the pnp bases, around each of
       the mirror's strips and around the resistor array. vref is on the
       MIMs' shared bottom plate.
     - DRC and LVS of the core in signoff/lbg_core.toml. A test of the
       layout script checks that every n-well other than the pnp bases
       lies inside a p-tap ring.
   * - RV19
     - a and b were not drawn alike (420.4 against 458.9 fF of extracted
       wiring), and b's met2 riser crossed a's gate strap and the pair's
       active area.
     - unequal dynamics and supply coupling of the two inputs
     - a and b are routed as mirror images.
     - Row core_ab_match on the core alone holds the extracted
       capacitances of a and b within 5 % of each other (2.2 %).
   * - RV20
     - On the extracted core the noise bench listed single units and
       fingers, which covered 9 to 17 % of the power, and the pair and
       the mirror never appeared.
     - the main noise diagnostic blind on the signed-off netlist
     - ``lbg/noise.py`` groups the extracted devices by kind and terminal
       nets. MOS fingers share model, gate, bulk and their drain and source
       nets, pnp devices their emitter, and resistor units the chain
       between two named nets. Each group is named after the schematic
       elements that the same grouping of the schematic puts under its
       nets. The five largest groups carry 74.7 % of the power at
       slow_cold and 125 C.
     - tests/test_noise.py (a small extracted core with known densities,
       a device missing from the netlist listed alone, garbled and missing
       inputs fail). The noise bench's post log at every corner and
       temperature gives each group's density and share of the power.

4. Findings on the plan for the second cut
==========================================

The table gives the findings of the review of the plan for the second cut
(RV21 to RV25), with the fix as built or planned and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - RV21
     - The first spread budget did not add up. By the model's own terms, 3
       by 3 pnp cells, a pair of twice the area and the untouched ratio
       resistors still summed to 3.07 to 3.25 mV once scaled to the Monte
       Carlo.
     - vref_sigma_stretch stays unmet
     - Every term is budgeted from the model. pnp cells of 5 by 5 devices
       (Q1 25, Q8 200), the pair at 8000 um2 a side, the mirror at twice
       the area and its degeneration at four times, and Q1 at 1.6 times
       Q8's current. The model's sum is 2.27 mV at tt.
     - vref_sigma_stretch on both netlists (2.09 mV extracted, 2.04 mV
       schematic). Design note 2.4 gives the model's terms before and
       after.
   * - RV22
     - More pnp devices in Q1 at the same current lower VBE1 by VT ln(N/4),
       which moves the best code up by 8 to 14 codes, past code 15, and
       lowers VREF at code 8.
     - breaks trim_centre, model_centre_code and tc_trimmed, costs
       vref_typical margin
     - R2a and R2/R1 are re-centred in the same step, and the model's VBE
       is refitted along the new current per device.
     - trim_centre and model_centre_code at every corner (best code 9, 10
       and 9 at tt, slow_cold and fast_hot). vref_typical (1.2273 V on the
       extracted core, 2.7 mV inside its limit, because the code of least
       TC sits near 1.230 V with the larger cells, design note 2.5).
   * - RV23
     - The doubled gate capacitance of the pair moves node B's pole from
       339 to about 173 kHz at tt, inside the crossover, and costs about 17
       degrees. Flat dividers would need unequal feed-forward capacitors,
       the state that stopped restarts before (design notes 3.4).
     - phase_margin, and restarts if the capacitors are made unequal
     - The feed-forward capacitors are kept equal, and Cc is 13.6 pF with
       Rz 30 kOhm. The pair's gate capacitance goes to tail, which follows
       the gates, and the loop bench shows no pole on node b below 22 MHz
       (design note 2.8).
     - phase_margin (87.4 degrees worst, fast_hot, extracted core). The
       loop bench prints the gain margin (11.5 dB worst); the row
       gain_margin is not built yet. restart_mismatch settles every one of
       30 samples.
   * - RV24
     - A reservoir of 25 to 40 pF at vref pulls the second pole from 3.8 MHz
       to 0.5 to 0.8 MHz. Added to the 17 degrees of RV23 this leaves 26 to
       46 degrees at fast_hot and lowers the frequency where the loop
       reaches -180 degrees.
     - breaks phase_margin and the gain margin
     - Not built yet. One loop budget for both steps is planned, with the
       compensation redone around the reservoir.
     - Planned row gain_margin, with phase_margin, psrr_1k, psrr_mismatch,
       startup_overshoot and settle run again on the final compensation.
       Nothing covers it yet.
   * - RV25
     - A flatter bias cannot hold 45 uA at every corner, because M7 carries
       the core's PTAT current of about 22.5 uA at fast_hot. A unit current
       held near its tt value starves M6 or takes VREF out of regulation,
       and doubled degeneration in series would halve M1's headroom.
     - breaks vref_corners and the margins at fast_hot
     - Not built yet. The tail is to be flattened rather than M7, with the
       degeneration at more area for the same resistance.
     - Planned row supply_current_corners (50 uA at every corner, 23 uA at
       tt the target). Nothing covers it yet.

5. Findings on the plan for the third cut and the drawn IP
==========================================================

The table gives the findings of the review of the plan for the third cut,
the other blocks drawn and the macro (RV26 to RV30). None of them is built
yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - RV26
     - A curvature correction made of PTAT quantities adds no constant
       term, so removing a share k of VBE's bow lowers the flat VREF by
       about k x 66 mV with a resistor TC, and by about twice that with a
       VT ln T current, which would leave code 8 near 1.14 V at tt and
       raise the loop's offset and noise gain from 9.4 to about 12.5.
     - breaks vref_typical, spends the noise and spread budgets
     - Not built yet. The plan corrects by resistor TC only (part of R2a
       and R2b in res_high_po), with k of 0.75 to 0.8 and code 8 at the
       best code at tt, at least 5 mV inside 1.17 V.
     - Planned: vref_typical, vref_corners, noise_1k and
       vref_sigma_stretch with the correction. Nothing covers it yet.
   * - RV27
     - The correction's slope of about 165 uV/K moves the best code by
       about 17 codes, below code 0. Re-centring R2b/R1 shrinks the step
       in proportion, and one code tilts VREF by 1.7 mV over the range at
       slow_cold.
     - breaks trim_centre and trim_step_least, makes the TC target
       unreachable
     - Not built yet. R2b/R1 is to be re-centred and the tap segments
       lengthened by about 10 % in the same step, with the TC target
       budgeted as the remaining bow plus half a code's tilt.
     - Planned: trim_centre, trim_step_least, trim_step_most,
       model_centre_code and a row tc_corrected at every corner and
       crossing. Nothing covers it yet.
   * - RV28
     - At the grid's own unit, the 20 kOhm of res_high_po is about 35
       units, five more columns of the resistor grid, and the core grows
       to about 69,000 um2.
     - breaks core_area
     - Not built yet. About six narrow units in the grid's free column,
       split between R2a and R2b in their ratio.
     - Planned: core_area and vref_sigma_stretch on both netlists.
       Nothing covers it yet.
   * - RV29
     - Magic writes no sa or sb, so an extracted lbg_amp beside a
       schematic lbg_bias mirrors pbias with tens of mV of stress
       difference, the split that left VREF at 0.70 V in design note 1.3.
     - every row of lectern_bandgap once more blocks are drawn
     - Not built yet. Every drawn block's extraction is to be annotated
       with the stack generator's sa and sb, and lbg_amp and lbg_bias
       keyed in one landing.
     - Planned: the dc bench's branch currents against the schematic's.
       Nothing covers it yet.
   * - RV30
     - The macro's met4 and met5 straps would cross the MIMs, Cc, the
       reservoir and the decoder's own grid, shorting a supply to a loop
       node or vdd to vss.
     - LVS and DRC of the macro
     - Not built yet. Straps are to be kept out of every capacitor area
       and the decoder, dropping through via stacks outside them.
     - Planned: DRC and LVS of the top cell. Nothing covers it yet.

6. Findings on the second cut of the core
=========================================

The table gives the findings of the review of the second cut (RV31 to
RV36), with the fix as built or planned and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - RV31
     - At fs the input pair leaves saturation when hot (M1 and M2 0.105 and
       0.117 V at 125 C, 1.8 V), VREF at code 8 falls 8 mV from 110 to
       125 C, and tc_trimmed reads 67.5 ppm/C against the specification's
       50. No configuration ran the fs corner.
     - tc_trimmed unmet at a process corner
     - The lock runs the schematic configuration at sf_cold and fs_hot as
       well. M6 is nfet_01v8_lvt at l 1, which lowers x, and the mirror is
       l 2 with 9.5 kOhm of degeneration, which lowers d1. The tail and the
       pair's wells are unchanged (design notes 2.10 and 2.11).
     - tc_trimmed at all five corners (24.1 ppm/C at fs_hot, 24.2
       ppm/C worst); rows pair_headroom and tail_headroom at all five
       corners.
   * - RV32
     - Transients stopped with 'timestep too small' early in a fast supply
       ramp at cold corners (startup bench at sf_cold at 0.40 us, and at
       ss, 1.62 V, -40 C with passives low at 0.50 us), so settling and
       the kick count went unmeasured there.
     - settle and startup_kick_once unmeasured at a crossing
     - The integration failed, the kick did not oscillate: just before each
       stop the run had jumped to a false solution of the kit's resistor
       body. With the resistor model of RV35 both runs finish with the
       benches' own options (design note 3.12). The datasheet gives the
       options and the model an integrator's deck needs (section 10).
     - startup at all five corners (settle, startup_kick_once); make
       crossings, where every bench runs to a figure (doc/crossings.rst).
   * - RV33
     - tc_trimmed rose from 6.7 to 23 to 26 ppm/C with the larger pnp
       cells, whose Q1 left the high-injection knee that had cancelled part
       of VBE's bow.
     - margin on tc_trimmed and vref_typical
     - Not built yet. Curvature correction by resistor TC is planned
       (RV26 to RV28).
     - Planned row tc_corrected. Nothing covers it yet beyond tc_trimmed.
   * - RV34
     - The R1-open fault lands 2.2 mV outside core_dvbe's window at tt and
       inside it at slow_cold, and VREF overshoots its final value by 171
       to 213 mV on a supply ramp that stalls near 1 V.
     - a fault caught by a hair; the overshoot of RV11
     - Not built yet. The window is to be re-derived with the third cut's
       resistors, and the overshoot is part of the output's second cut.
     - core_dvbe as it stands. Nothing covers the stalled ramp yet.
   * - RV35
     - With the lock's new corners the schematic configuration did not run
       (812 s): the trim search hung at sf_cold until the 600 s guard, the
       startup bench stopped at 0.40 us, and the model bench landed on a
       false operating point. Newton reached tens of volts across one
       res_xhigh_po body, where the card's voltage coefficient turns the
       value negative.
     - rows unmeasured at a corner of the lock
     - Every run simulates res_xhigh_po with ``lbg/res_xhigh_po.spice``, a
       plain-resistor body with the card's value, process and mismatch
       draws, substrate coefficient, TC and 4kTR, without the voltage
       coefficient, placed ahead of the kit's models by ``lbg/resistor.py``
       in the one function every run passes through (design note 1.6).
     - Every bench at the five corners and at the crossings runs to a
       figure with no operating point from the transient fallback;
       tests/test_kit_resistor.py (RV40); tests/test_resistor_model.py.
   * - RV36
     - a and b are equal in total capacitance but not in make-up (buses of
       83 and 131 um, 48.6 fF from a to b, the MIMs 12 um off the pair's
       axis), metal over the matched gates differs, Q1's emitter tracks
       drop about 20 uV before the sense point, and the README's R2a
       centroid leaves out the tap row.
     - unequal dynamics and coupling of the loop inputs; an unmodelled
       sense drop
     - Not built yet. a and b are to be routed as true mirror images and
       sensed at their junctions, with the tap row in R2a's centroid.
     - core_ab_match as it stands (the totals). Nothing covers the make-up
       yet.

7. Findings on the plan for every bench at five corners
=======================================================

The table gives the findings of the review of the plan for running every
bench at five corners (RV37 to RV41), with the fix as built and what covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 28 22

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - RV37
     - Only the extracted configuration's dc bench printed the pair's and
       the tail's drain-source voltages, at tt, slow_cold and fast_hot, at
       their own temperature. The failing points, fs at 125 C and sf at
       -40 C, were never simulated, and the crossings held fs and sf only
       at 1.8 V and 27 C.
     - the headroom rows could not fail
     - The headroom bench sweeps the trim search's 13 temperatures at code
       8 in the schematic configuration at all five corners. The planted
       fault m6_standard_threshold (M6 back to nfet_01v8) leaves M2 0.129 V
       at fs_hot. The crossings gain fs and sf at 1.62 V and their
       temperature ends, and noise at 125 C.
     - pair_headroom (0.226 V least, fs_hot), tail_headroom
       (0.189 V least, sf_cold), the fault caught; make crossings.
   * - RV38
     - x is M2's drain and M6's gate, so less drop in the mirror lifts only
       M1. Wells at vdd leave the tail at 0.148 to 0.150 V at sf_cold and
       tie about 11 pF a side of body capacitance to the supply, for
       psrr_1k of about 40 dB.
     - two of three levers fail a floor or a row
     - Levers by device: M6 at lvt and l 1 for x, with its transconductance
       rechecked (139 uS least at fs_hot, 127 uS at slow_cold, schematic);
       the mirror at l 2 and 9.5 kOhm for d1; the tail unchanged (0.189 V
       least at sf_cold); the wells on tail.
     - pair_headroom, tail_headroom, psrr_1k (62.2 dB worst,
       extracted core), phase_margin; the loop bench prints the gain margin
       (13.3 dB worst, fast_hot, extracted core).
   * - RV39
     - The sf_cold hang was the search's last-resort transient, ngspice's
       own transient operating point, which has no least time step inside
       an ``op``. A model without the voltage coefficient alone might not
       remove it, and one stall takes CI past 30 minutes.
     - a bench still hangs; CI time
     - Every run turns ngspice's own transient operating point off. The
       search's last resort is an explicit transient of at most 1000
       points of at most 0.1 us to 30 us, and every search prints
       op_transient. Every bench prints the sum and fails with any (design
       note 1.7). With the resistor model no point needed it.
     - Every bench prints op_transient = 0 at all five corners and at the
       crossings; tests/test_op_search.py reads known, missing and garbled
       counts.
   * - RV40
     - A kit test that only states a difference cannot fail, a reference
       from the card as ngspice runs it has no TC, and units with one end
       at the substrate never test the substrate term.
     - the resistor model unchecked
     - tests/test_kit_resistor.py holds the model against the kit's body
       with the old correction and against the card's equations: 2e-4 up
       to 0.3 V across, 0.1 % at -40, 27 and 125 C at five process
       corners, units 0, 0.7 and 1.3 V above the substrate, mismatch sigma
       within 5 % over 2000 units, 4kTR within 0.1 dB. Patches with a
       wrong tc1 and with the substrate term dropped must fail it.
     - tests/test_kit_resistor.py (largest differences in design note
       1.6).
   * - RV41
     - In weak inversion each half's current carries 1 - exp(-VDS/VT). At
       125 C with 0.150 and 0.163 V across M1 and M2 the factors differ by
       0.4 %, about 1.7 mV at VREF at the hot end, which a 0.15 V floor
       would spend from the TC budget.
     - a 0.15 V floor spends the TC budget
     - The pair's floor is 0.2 V at every corner and temperature, gained
       from x and d1. x and d1 sit within 4 mV of each other at 125 C at
       every corner (design note 2.10).
     - pair_headroom; tc_trimmed at fs_hot.
