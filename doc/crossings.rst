=========
Crossings
=========

Sign-off runs the benches of the extracted core at tt, slow_cold and
fast_hot, and the schematic rows at sf_cold and fs_hot as well. The
crossings run takes the shortest bench of each block once more where the
specification's ranges cross, since a block can stop working there although
each sign-off corner passes. It is a make target outside CI, and every
result is recorded here, failures too.

1. Crossings
============

The table lists the crossings. slow_cold is the sign-off corner, and the
other seven are defined in ``bench/crossings_corners.toml``. The last two
are the schematic configuration's sf_cold and fs_hot under names of their
own, so that the benches of the extracted core meet them too.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - res, cap
     - Case
   * - slow_cold
     - ss
     - 1.62
     - -40
     - high
     - slow and cold, passives high
   * - slow_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
     - slow and cold, passives low, so ss against the passives
   * - fast_hot_low_vdd
     - ff
     - 1.62
     - 125
     - low
     - fast and hot at low supply
   * - fast_hot_rc_high
     - ff
     - 1.98
     - 125
     - high
     - ff against the passives
   * - sf
     - sf
     - 1.8
     - 27
     - typical
     - NMOS slow, PMOS fast
   * - fs
     - fs
     - 1.8
     - 27
     - typical
     - NMOS fast, PMOS slow
   * - sf_cold_low_vdd
     - sf
     - 1.62
     - -40
     - high
     - NMOS slow, PMOS fast, cold at low supply
   * - fs_hot_low_vdd
     - fs
     - 1.62
     - 125
     - low
     - NMOS fast, PMOS slow, hot at low supply (the input pair's least
       headroom)

2. Benches
==========

Each block's shortest bench runs once at every crossing, two benches at a
time (the trim search alone, since it runs two simulations itself). The
table gives the benches and the rows they print.

.. list-table::
   :header-rows: 1

   * - Bench
     - Configuration
     - Rows
   * - dc
     - ``bench/crossings.toml``
     - vref_corners
   * - restart
     - ``bench/crossings.toml``
     - restart, restart_node_peak, restart_kick_once
   * - startup, 1 us ramp
     - ``bench/crossings_schematic.toml``
     - settle, startup_kick_once
   * - loop
     - ``bench/crossings.toml``
     - phase_margin
   * - psrr
     - ``bench/crossings.toml``
     - psrr_1k
   * - noise_cold, noise at -40 C
     - ``bench/crossings.toml``
     - noise_1k
   * - noise_hot, noise at 125 C
     - ``bench/crossings.toml``
     - noise_1k
   * - supply
     - ``bench/crossings_schematic.toml``
     - supply_current, held at tt only
   * - trim
     - ``bench/crossings_schematic.toml``
     - tc_trimmed, trim_step, trim_centre, trim_step_least, trim_step_most
   * - headroom
     - ``bench/crossings_schematic.toml``
     - pair_headroom, tail_headroom

``bench/crossings.toml`` includes the sign-off configuration of the whole
reference, so lbg_core is its annotated extraction there, as in sign-off.
``bench/crossings_schematic.toml`` includes the schematic configuration,
whose core is the schematic with its estimated wire loads. Both add the
crossings of ``bench/crossings_corners.toml``. The extraction must be built
first, which ``make crossings`` does.

``bench/crossings.py`` runs ``signoff sim CONFIG BENCH --corner CROSSING
-j 1`` for each pair, keeps each run's files and log in
``build/crossings/CROSSING/``, and writes the results of section 3. It exits
non-zero when a run fails or a row is missed. Every bench prints
op_transient, the operating points that came from the transient fallback
of ``bench/op_search.spice``, and fails when it is above zero. ``signoff sim`` prints every
row of a bench, also those held at tt alone (vref_typical, supply_current),
and the results mark them as information.

3. Results
==========

.. include:: crossings_results.rst

4. Failures and mends
=====================

The table lists every failure that a crossings run met and its mend. The
first runs, on the earlier netlists, are not recorded in section 3, which
holds the run of 2026-12-26 on this netlist (``make crossings``, 53 min,
partly beside a sign-off run, with two benches at a time). Every bench of
that run ran to its figures and printed ``op_transient = 0``, and every
row was met except supply_current at fast_hot_low_vdd, which the
specification holds at tt alone.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Failure
     - Mend
     - Run after the mend
   * - fast_hot_low_vdd (first run)
     - supply
     - VREF ended at 1.76 V, above the supply. The start-up's divider node
       between two res_xhigh_po bodies had gone to 4736 V in the transient.
     - The start-up's resistors are res_high_po (design notes 3.9).
     - The next run, on the earlier netlist: 47.9 uA, VREF settled, every
       bench met.
   * - fast_hot_low_vdd
     - trim
     - Code 14 lost its 27 C point. The first operating point there was a
       false root of lbg_bias's RB string (VREF 2.46 V), source stepping
       then failed outright, the search read no node and skipped its
       transient fallback.
     - ``bench/op_search.spice`` starts each figure at zero after an op,
       so an op that fails outright falls through to the next step
       (design notes 4.5).
     - ``signoff sim bench/crossings_schematic.toml trim --corner
       fast_hot_low_vdd``: tc 5.14 ppm/C, best code 7, steps 2.60 to
       3.04 mV, all rows met.
   * - fast_hot_low_vdd, sf, fs
     - restart
     - restart_node_peak was not measured: a node over vdd by 1.26 to
       1.47 mV looked to sign-off like a figure missing its unit's prefix.
     - The restart bench lists node_over_vdd_1us_mv in as_printed.
     - The next run, on the earlier netlist, all six crossings: 1.26 to
       2.69 mV, one kick, settled in 3.6 to 7.9 us, all rows met.
   * - every crossing (run on the netlist before note 2.10)
     - noise_cold, noise_hot
     - The noise deck ran to its figure, but ``bench/noise_top.py`` stopped
       with "noise.cir holds no res_xhigh_po correction": the contributor
       report still looked for the correction that the resistor model
       replaced, so noise_1k read as not measured.
     - The report groups the model's body and heads with their unit
       (design note 1.6).
     - Section 3: noise_1k met at every crossing, 221.96 to 254.66 nV/rtHz
       at -40 C and 258.72 to 289.18 nV/rtHz at 125 C (the worst at
       slow_cold).
   * - fs, fs_hot_low_vdd (run on the netlist before note 2.10)
     - trim
     - tc_trimmed missed: 68.9 and 68.4 ppm/C against 50. At fs the input
       pair left saturation near 125 C and VREF drooped there.
     - M6 at lvt and the mirror at l 2 with less degeneration (design notes
       2.10 and 2.11).
     - Section 3: 22.73 and 24.08 ppm/C, best code 8 at both; pair_headroom
       0.221 and 0.226 V.
   * - fast_hot_low_vdd
     - supply
     - supply_current at 50.13 uA, above the 50 uA that the specification
       holds at typical and 27 C only; ``signoff sim`` judges the row at the
       crossing and exits non-zero, so the record marks the run as failed
       although it printed its figure.
     - None yet: the row is held at tt alone, and a current held to 50 uA
       at every corner is a row of the output's second cut
       (supply_current_corners, in ``signoff/pending``).
     - The run at tt: 32.5 uA (supply bench, schematic).
