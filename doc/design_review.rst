=========================
ORPAL design review table
=========================

1. Scope
========

The plan was reviewed twice before design work, each time by reviewers who had
only the specification and the plan. The first review gave findings R1 to R12,
and the plan was changed for each. The second review gave cases S1 to S3, which
were checked against the design as it stands. Every row names the test or run
that covers it, or says that the part is not built yet. A case that is not built
yet also stands in signoff/pending.

2. First review
===============

The table below lists the findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At N = 9.6 with a divider pulse 5 cycles wide, the swap bit flips while
       one phase is high and puts a false edge on a PFD, about 3.5 ns of false
       down current, and lock is lost.
     - Serious
     - The divider output is high for exactly 2 VCO cycles, AND-OR muxes sit
       ahead of the retimers, and swapping runs only in lock.
     - divider bench (high_cycles), swap_mux bench (glitch with both inputs
       low), behavioural loop with swap at N = 9.6. The transistor loop with
       swap at N = 9.6 is a make target outside CI.
   * - R2
     - Band search by divider cycles resolves only 6.25 % in a 16-cycle
       window, so the search can end on a band that cannot reach the target.
     - Serious
     - Count VCO cycles to better than 0.7 %, step the band in closed loop
       while vctrl is outside the inner window, and fail calibration only at
       an end band or with no lock 10 us after the search.
     - Not built yet (band search, sequencer and logic bench).
   * - R3
     - Five band bits with a binary bank cover only 2.35:1, where 3.5:1 is
       needed.
     - Serious
     - A 6-bit graded bank with every step 1.5 to 2.5 % and every band at
       least 3 steps wide.
     - osc bench at tt, ss and ff: the range and overlap rows are met, but
       the corners need a 4.96:1 bank at tt, so steps run 1.86 to 3.14 %
       against the plan's 2.5 % (doc/failures.rst, 3A.2).
   * - R4
     - From 25 to 105 C the ring loses 5 to 8 % at fixed vctrl, beyond a
       band's reach.
     - Serious
     - The vctrl monitor and band tracking by one step in lock.
     - osc bench drift_pct (-15 to -18 % from -40 to 105 C, so tracking is
       needed) and the vctrl_monitor bench. Band tracking in lock is not
       built yet.
   * - R5
     - A fractional word changed alone is never checked against the band,
       and a 20-bit word can take effect half-written.
     - Serious
     - Shadow registers loaded by APPLY, and a band search after a change of
       more than N/64 or any APPLY in the failure state.
     - Not built yet (register block and logic bench).
   * - R6
     - The bias cannot preset 46 to 56 pF in the time budgeted.
     - Serious
     - A preset driver of at least 0.5 mA on both filter nodes, on only
       during preset.
     - loop_filter bench (both nodes within 5 mV of vmid 0.2 us after
       preset).
   * - R7
     - Muxes after the retimers leave the retimers' skew unswapped, a spur of
       about -44.6 dBc at 3 ps.
     - Serious
     - Muxes ahead of the retimers, and identical loads and taps on both
       flop outputs.
     - retimer bench (skew with identical loads and taps). The mismatch
       bench and the model's spur are not built yet.
   * - R8
     - The duty budget reaches 1.7 % at ss against 1.5 %.
     - Serious
     - A 7-bit trim with a 0.25 % step, half a step of offset on the last
       decision, and tracking after lock.
     - Not built yet (duty corrector and its bench).
   * - R9
     - The whole transistor loop may take 25 to 90 minutes.
     - Serious
     - The loop bench prints ms_per_step, and the typical-corner run stands
       alone up to 60 minutes.
     - loop bench (ms_per_step). The finding held: the whole core needs about
       80 CPU minutes (5 ps steps, about 4 Newton iterations a step, about
       630 transistors), so the bench stops on its device-step budget in
       sign-off and ``make loop`` runs it past the limit (the closed-loop
       bench note, Section 2).
   * - R10
     - Unit sources of the other blocks' size give 11 to 12.5 % mismatch.
     - Serious
     - Budget 2.5 % and build each source as a series stack of about 350
       fin-units.
     - cp_cell bench (currents of a stacked cell). The mismatch bench is not
       built yet.
   * - R11
     - The jitter budget needs a ring FoM of -163 dB, and quantization noise
       with cancellation is 0.48 ps.
     - Minor
     - Budget lines of 1.3 ps and 0.5 ps.
     - Not built yet (model jitter estimate).
   * - R12
     - Phase margin dips to 54 degrees at two corners.
     - Minor
     - The plan asks for 50 to 65 degrees over corners.
     - Not built yet (model).

3. Second review
================

The table below lists the cases of the second review. Each was read against the
design as built, and the last column gives its state.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - State
   * - S1
     - With the divider's phase arbitrary after the search, releasing the
       PFDs after a pa edge and before its pb edge gives a stable false lock
       at the right frequency with the charges balanced at +1.74 and -1.74 ns.
     - Serious
     - When the loop closes, hold the divider in reset until pa and pb are
       low, release both PFDs, then release the divider. The model keeps
       each PFD's state apart and tests start-up over every divider phase.
     - Not built yet (sequencer and model). The transistor loop bench starts
       near lock with both PFDs released before the first pa edge.
   * - S2
     - The range rows taken over the full control window pass on frequencies
       that the logic would reject as a calibration failure.
     - Serious
     - Take fmin_ghz and fmax_ghz over the inner window, narrowed by the
       monitor's threshold error.
     - Fixed in the osc bench, which takes both range figures over the inner
       window less 10 mV for the monitor (0.26 to 0.44 V). The range rows are
       met at tt, ss and ff. Lock from reset at N = 9.6 and 15.6 at every
       corner is not built yet.
   * - S3
     - A band step of 2.5 % while locked peaks at about 0.7 ns of phase
       error, so lock is declared lost.
     - Serious
     - Slew the switched capacitance, or use sub-steps, so the phase error
       stays under Tvco/4, and make lock held through a tracking step a
       failing logic case.
     - Not built yet (band tracking and logic bench).
