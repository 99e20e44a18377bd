=========================
ORPAL design review table
=========================

1. Scope
========

The plan was reviewed twice before design work, each time by reviewers who had
only the specification and the plan. The first review gave findings R1 to R12,
and the plan was changed for each. The second review gave cases S1 to S3, which
were checked against the design as it stands. A third review after the first
loop was built gave findings T1 to T17, and a fourth after the lock rows were
met gave findings U1 to U16. Every row names the test or run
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
       low), behavioural loop with swap at N = 9.6. A settling run with swap
       at N = 9.6 is a make target outside CI (make loop-swap).
   * - R2
     - Band search by divider cycles resolves only 6.25 % in a 16-cycle
       window, so the search can end on a band that cannot reach the target.
     - Serious
     - Count VCO cycles to better than 0.7 %, step the band in closed loop
       while vctrl is outside the inner window, and fail calibration only at
       an end band or with no lock 10 us after the search.
     - Band search counting VCO cycles (rtl/band_search.sv, rtl/vco_counter.sv)
       and band steps before lock; logic bench cases band_edge_low,
       band_edge_high, count_tie_keep, count_tie_drop and range_outside
       (doc/logic.rst, Section 14).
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
       needed) and the vctrl_monitor bench. The band never steps in lock
       (T2); the logic's tracking is in the logic bench's drift_tracking case,
       and the oscillator's tracking input is not on the committed design
       yet.
   * - R5
     - A fractional word changed alone is never checked against the band,
       and a 20-bit word can take effect half-written.
     - Serious
     - Shadow registers loaded by APPLY, and a band search after a change of
       more than N/64 or any APPLY in the failure state.
     - Register block with APPLY (rtl/regs.sv); logic bench cases half_word,
       step_large, step_small_swap and apply_in_failure.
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
     - retimer bench (skew with identical loads and taps), mismatch bench
       (path skew at most 1.93 ps), and the model's spur with that skew.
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
     - The finding held (about 80 CPU minutes for the whole core), so the
       lock rows take the two-run form of T1. The whole loop stays a make
       target outside CI (make loop-whole).
   * - R10
     - Unit sources of the other blocks' size give 11 to 12.5 % mismatch.
     - Serious
     - Budget 2.5 % and build each source as a series stack of about 350
       fin-units.
     - cp_cell bench (currents of a stacked cell) and mismatch bench (cell
       sigma 1.77, 1.77 and 2.26 % at tt, ss and ff).
   * - R11
     - The jitter budget needs a ring FoM of -163 dB, and quantization noise
       with cancellation is 0.48 ps.
     - Minor
     - Budget lines of 1.3 ps and 0.5 ps.
     - model bench: jitter estimate 1.50, 1.71 and 1.29 ps at tt, ss and ff.
   * - R12
     - Phase margin dips to 54 degrees at two corners.
     - Minor
     - The plan asks for 50 to 65 degrees over corners.
     - The model runs the loop with each corner's measured gains; its phase
       margin is not printed yet.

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
     - The loop closes on one request: a flop on the reference's rising edge
       releases the divider, which resamples it on its own clock, and a flop
       on the falling edge after it releases both PFDs before the first pa.
     - The settling and ten-cycle benches close this way and check that no
       first PFD pulse is wider than 2 Tvco plus the starting error; the
       settling run's row lock_window fails a reference outside [pa, pb].
       The model's lock time covers 16 divider start phases. The logic's
       release (rtl/loop_release.sv) is in the logic bench's phase cases, 8
       divider start phases at N = 9.6 and 15.6 at tt, ss and ff. The
       ten-cycle run carries the whole logic, whose close request closes the
       transistor core at tt, ss and ff, and checks the release edges
       (doc/cosim.rst, Section 6).
   * - S2
     - The range rows taken over the full control window pass on frequencies
       that the logic would reject as a calibration failure.
     - Serious
     - Take fmin_ghz and fmax_ghz over the inner window, narrowed by the
       monitor's threshold error.
     - Fixed in the osc bench, which takes both range figures over the inner
       window less 10 mV for the monitor (0.26 to 0.44 V). The range rows are
       met at tt, ss and ff. The model's lock time at N = 9.6 and 15.6 is met
       at every corner with the logic's sequence, and the logic bench's
       cases lock_tt_n96 to lock_ff_n156 lock the real logic around the model
       at N = 9.6 and 15.6 at every corner's parameters.
   * - S3
     - A band step of 2.5 % while locked peaks at about 0.7 ns of phase
       error, so lock is declared lost.
     - Serious
     - The band never steps in lock; a tracking input takes up the drift (T2).
     - The logic steps the band only before lock is declared (rtl/band_search.sv);
       the tracking input is not on the committed oscillator yet.

4. Third review
===============

The table below lists the findings of the review made after the first loop
was built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The whole transistor loop needs 88 CPU minutes a corner, three times
       the 30-minute aim.
     - Serious
     - The two-run form at every corner: a settling run with behavioural
       oscillator and dividers, and ten cycles on transistors alone.
     - settle and cycles benches at tt, ss and ff, each printing
       cpu_minutes (doc/loop_bench.rst).
   * - T2
     - The ring drifts by -15 to -18 % from -40 to 105 C, beyond the inner
       window, and a band step in lock breaks the lock window.
     - Serious
     - A tracking input on the ring's starved ground stepped from the monitor.
     - The logic's tracking (rtl/track.sv) holds lock in the logic bench's
       drift_tracking case with a modelled 0.2 % a code. The oscillator's
       tracking input is not on the committed design yet, so drift_lock
       stands in signoff/pending.
   * - T3
     - No row reads the block benches, so sign-off never runs them.
     - Serious
     - Rows of the project's own on each block bench's key figure.
     - CI, through the block rows of signoff/orpal.toml (bias, clkbuf,
       divider, delay_cell, swap_mux, retimer, loop_filter, vctrl_monitor).
       The cp_cell and pfd rows come with their benches' present rework.
   * - T4
     - The ff corner collapses the step with real clock loads, the bias does
       not converge at ff, and the monitor stops a run near a threshold.
     - Serious
     - Find each cause in the circuit.
     - Bias start-up and headroom mended (doc/failures.rst, 4.12 and 4.13),
       the monitor's latch slowed under the step (6.8), and the step
       collapse traced to the kit's gate-tunnelling model under fast edges,
       held off by a 4 ps ceiling at tt and ss and 2.5 ps at ff
       (doc/loop_bench.rst, Section 4). The osc and clkbuf benches drive
       the real divider, delay cell and retimer from ck_div under ceilings
       of the same kind (the osc bench's follows cfac, 3.7 ps at tt), and no
       run has stopped at any corner or crossing (doc/failures.rst, 3A.6,
       3A.7 and 3A.9). The bias bench converges at every corner, but an
       operating point with cells on the bias at ff still diverges, so the
       pump benches start from a transient (4.18).
   * - T5
     - Without a preset of the tracking voltage a search runs on a drifting
       vtrk.
     - Serious
     - Bypass the DAC's RC while preset and search.
     - The logic holds trk at mid-scale with trk_fast high in preset and
       search, and the model's lock time brings vtrk to mid-scale through the
       bypass. The tracking DAC is not on the committed design yet.
   * - T6
     - Tracking at 0.3 % per 8 us is slower than the 1 ms sweep.
     - Serious
     - Eight bits at 0.2 % a code, a step at most every 2.5 us.
     - The logic's tracking steps at most once in 625 cycles (logic unit
       testbench and the logic bench's drift_tracking case). The tracking DAC
       is not on the committed design yet.
   * - T7
     - Pump cell and PFD are not loaded as in the loop, and up and down
       differ by up to 6.7 % at ss.
     - Serious
     - Load the PFD with the real cells and match up and down within 2 %.
     - The PFD, retimer and cp_cell benches load the PFD with sixteen real
       cells. With the dumps held at out and 160 nm bottom sources, the
       cp_cell bench gives up against down within -0.43, -0.96 and +0.74 %
       at tt, ss and ff (doc/failures.rst, 4.19 to 4.25), and the model's
       spur is -50.3, -42.9 and -48.6 dBc (doc/model.rst, Section 6). The
       unit-cell mismatch is met since U2 was mended (Section 5).
   * - T8
     - A word change under N/64 drops lock.
     - Serious
     - A ramp of at most 0.2 % of N a microsecond, swapping stopped at the
       first miss.
     - rtl/word_ramp.sv; logic bench case step_small_swap (lock held through
       the ramp with swap on).
   * - T9
     - Retimer devices of one and two fins may miss the path-skew row.
     - Serious
     - Size the retimer from the mismatch bench.
     - mismatch bench: 1.35, 1.93 and 0.98 ps at tt, ss and ff after the
       retimer was widened (doc/failures.rst, 6.10).
   * - T10
     - The settling run may take about an hour.
     - Serious
     - Time a 20 ns prefix first and set the bench's limits from it.
     - The settle bench prints its cpu_minutes at each corner. In CI at
       commit 6dee862 it took 86, 85 and 104 CPU minutes at tt, ss and ff
       against 25, because the step cannot rise above its ceiling
       (doc/failures.rst, 7.15, 7.17 and 7.18), and the budget is open in
       the pending list.
   * - T11
     - A charge error on each pulse bends the cancellation.
     - Serious
     - Measure the charge at several widths and bring the DAC's gain within
       1 % of one.
     - The cp_cell bench measures the charge at several widths and prints
       the DAC's gain and bow; the gain is 1.0023, 1.0015 and 1.0021 at tt,
       ss and ff (row pump_dac_gain, commit 8dbc036), and the model takes the detector's extra
       charge against spacing at each corner.
   * - T12
     - The committed core steps at 1.5 ps, not 5 ps.
     - Serious
     - Find what binds the step.
     - The charge-tolerance workaround was the cause: without it and with a
       4 ps ceiling the 20 ns prefix takes 5,120 steps instead of 13,302
       (doc/loop_bench.rst, Section 4).
   * - T13
     - The first closed run fell into the false lock of S1.
     - Serious
     - Release the divider in step with a reference edge and both PFDs
       after it; check the first pulses; the row lock_window.
     - settle and cycles benches (their start checks), divider bench, and
       the logic bench's phase cases and lone_edge_at_close.
   * - T14
     - The divider's release reaches its flops asynchronously.
     - Serious
     - One clock flop resamples the release.
     - divider bench: the first count is 8 at every phase of a release swept
       over one period at tt, ss and ff.
   * - T15
     - A lost reference pulse reaches the false lock from lock.
     - Serious
     - The false-lock check in every closed-loop state.
     - rtl/lock_detect.sv; logic bench case false_lock_dropped_reference.
   * - T16
     - PFDs released on the divider's edge can split.
     - Serious
     - One flop releases both PFDs on the reference's falling edge.
     - The loop level's PFD release flop; the settling and ten-cycle
       benches' start checks.
   * - T17
     - A test of the reference outside [pa, pb] with vctrl settled also fires
       on a good pull-in.
     - Serious
     - Recognize a false lock by its signature and keep vctrl on a rerun.
     - rtl/lock_detect.sv; logic bench cases pull_in (no rerun) and
       false_lock_lone_edge (rerun, then lock within 3 us).

5. Fourth review
================

The table below lists the findings of the review made after the lock rows
were met at tt, ss and ff. It worked fractional words and logic cases that
the design had not been tuned on. Findings that are not mended yet say so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The plan's tracking range (25 % each way) and step (at most 0.2 % a
       code) cannot both be met with eight bits.
     - Serious
     - The range follows the drift that the osc bench measures, plus 3 %
       either way (-20.4 and +24.1 % with the present ring), with each code
       moving the frequency by 0.15 to 0.4 %.
     - Not mended. Five design rounds against the revised targets
       (doc/failures.rst, 8.11 to 8.15, quick decks on the schematic) missed
       them. The best met the range at every corner but the least step only
       at tt in band 32, and Kvco/f fell to 18.3 %/V at band 63 and ff. The
       row tracking_input stands in the pending list.
   * - U2
     - The unit cell's bottom sources sit in weak inversion, and the cell
       mismatch is 3.47, 2.71 and 4.41 % at tt, ss and ff against 3 %.
     - Serious
     - Bottom sources degenerated by 6 kOhm*rfac, with the bias copies
       degenerated alike (design failures 4.27 and 4.29).
     - Row cell_mismatch on the mismatch bench: 1.38, 1.27 and 1.46 % at tt,
       ss and ff (schematic, commit 6aadaec), and met in CI at commit
       52a3ebb.
   * - U3
     - At ss and -40 C the up steering switch leaves the up source without
       headroom at vctrl 0.45 V (up against down -28.3 %, DAC gain 0.972).
     - Serious
     - Steering switches as transmission gates, driven by complements of
       equal delay (design failure 4.28).
     - Rows pump_up_down_temps and pump_dac_gain_temps hold the cp_cell
       bench at -40 and 105 C at every corner, beside pump_up_down and
       pump_dac_gain at each corner's own temperature. Each run's worst up
       against down lies between -0.39 and +1.03 % and the DAC gain within
       1.0015 to 1.0027 (schematic, commit 8dbc036, with the charge read off
       the trapezoid integral, design failure 4.30). Every crossing is given
       in doc/crossings.rst.
   * - U4
     - The loop bandwidth's definition is not stated, and the closed loop
       is wider than 4 MHz.
     - Minor
     - The model bench prints the open-loop unity-gain frequency, phase
       margin and closed-loop bandwidth at both ends of N.
     - Not mended yet.
   * - U5
     - CI's wall time is set by one settling run that starts late, and a
       block bench timed out on an oversubscribed machine.
     - Serious
     - Closed-loop rows first in the limits file, a settling run that
       stops once settled on phase and frequency plus 100 cycles, every
       time-out at least three times its bench's idle CPU minutes, and at
       most two side runs in one bench (design failures 7.19 to 7.21).
     - A clean clone's .ci/run at commit b3ac51d took 59 minutes of wall
       time on 8 cores. Its longest bench, the ff settling run, started 1
       minute in and ended 55.5 minutes in, and the settling run stopped
       760, 780 and 820 ns after the close at tt, ss and ff in 38.5, 38.6
       and 54.1 CPU minutes.
   * - U6
     - signoff sim --at rfac refuses a deck that does not name rfac, so the
       passives crossings ran for three benches only.
     - Minor
     - make crossings writes a configuration under build/crossings that
       includes signoff/orpal.toml and declares each crossing as a corner.
     - make crossings, every block bench at all four crossings
       (doc/crossings.rst). The tool's refusal stays in the pending list.
   * - U7
     - A near word applied between the search and the first lock is locked
       on the old word.
     - Serious
     - Any APPLY before the first lock restarts at the search.
     - Not mended yet.
   * - U8
     - The integer word keeps only four bits.
     - Serious
     - The whole field is kept, and a value outside 9 to 15 is a
       calibration failure.
     - Not mended yet.
   * - U9
     - The flow's default front end cannot read the gain LUT.
     - Minor
     - The LUT generator writes a form that yosys read_verilog -sv reads.
     - Not mended yet.
   * - U10
     - Swapping stops one cycle late and then changes once more.
     - Minor
     - Swapping stops on the miss itself and holds its last value.
     - Not mended yet.
   * - U11
     - The false-lock signature is sampled on the edge that wakes the early
       PFD.
     - Serious
     - Two transistor flops clocked by the PFDs' reference net capture the
       down pulses.
     - Not mended yet.
   * - U12
     - The VCO-cycle counter is clocked at up to 7.4 GHz.
     - Serious
     - A prescaler on transistors ahead of the counter.
     - Not mended yet.
   * - U13
     - The spur figure drops tones under 0.5 MHz without a message.
     - Serious
     - Fit each word's beat tones, or fail naming the word.
     - Not mended yet.
   * - U14
     - model_agreement passes a model with its loop gain doubled or halved.
     - Serious
     - Compare per cycle with the same modulator sequence and the block
       benches' parameters.
     - Not mended yet.
   * - U15
     - drift_phase_ui is not computed, and the drift model runs off its
       tables.
     - Serious
     - Clamp vctrl at the rails, measure the bands across the drift range,
       and raise an error on extrapolation.
     - The model bench prints drift_phase_ui at every corner from each
       band's curve measured from ground to the supply, with both filter
       nodes clamped and a model error on any query outside the measured
       data (tests/test_model.py). Without tracking it reads 1.125e5,
       1.435e5 and 1.948e5 UI at tt, ss and ff (model, commit d62a58a), and
       drift_lock stands in the pending list (design failure 8.16).
   * - U16
     - The pump's noise counts all sixteen cells as conducting together.
     - Minor
     - Count the conducting cells and their duty.
     - Not mended yet.
