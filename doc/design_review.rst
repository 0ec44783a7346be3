=============
Design review
=============

The plan was reviewed twice before and during the build. The first review
worked cases by hand from the kit's model cards (DR1 to DR8); the second
read the plan against the specification (SR1 and SR2). Each finding below
changed the plan or the circuit. The last column names the bench or run that
covers it, and says plainly where nothing covers it yet. Figures come from
the sign-off run of this revision on the schematic, unless a cell names a
hand run of one block.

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
     - R2/R1 = 8.0 (R1 10.66 kOhm, R2b 85.2 kOhm); VREF 1.206 V at tt.
     - dc at every corner (vref_typical, vref_corners). The trim search
       prints best_code; the window of codes 3 to 12 is judged only once the
       resistor coefficient is restored (DR8), and stands in
       ``signoff/pending`` until then.
   * - DR2
     - Tapping R2b moves VREF 0.82 to 0.86 V per unit change, a 10 mV step.
     - breaks trim_step
     - R2a is tapped, 16 segments of 0.89 kOhm; the branches are equal at
       code 8, and VREF rises with the code.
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
     - 5 uA a side, degenerated mirror; 241 nV/rtHz at tt and 125 C.
     - noise at -40, 27 and 125 C at every corner, with the five largest
       contributors in its post log. The res_xhigh_po bodies make no noise
       in ngspice (design notes 1.1), so this figure lacks their 4kTR.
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
     - Confirmed by the one-resistor test. Restoring the coefficient in the
       benches is not built yet.
     - tests/test_kit_resistor.py. The restored coefficient, the silicon
       centre code and the model's trim yield stand in ``signoff/pending``.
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
