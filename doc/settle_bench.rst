=======================
ORPAL settling run
=======================

1. Design
=========

The settling run (benches/settle.py with python/orpal/settle_bench.py) is the
first half of the specification's two-run form of the lock rows. It runs the
loop level of spice/orpal_loop.sp on transistors (bias, swap muxes, retimer,
both PFDs, the 16 pump cells, loop filter, vctrl monitor, the release flops
and every kit cell on a logic output) around a behavioural oscillator and
behavioural dividers, with the loop logic of rtl/ co-simulated. It starts
50 ps from lock at N = 15.6 (3.9 GHz) and runs until the loop has settled,
plus 100 reference cycles, at every corner.

The behavioural blocks are fitted at the run's own corner, as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Block
     - Fit
   * - Oscillator
     - The band is searched at vctrl = 0.35 V and vctrl found by a secant,
       from runs of the transistor oscillator with its clock buffer and clock
       loads (python/orpal/loop_bench.py). Five more runs give the tuning
       curve from 60 mV under to 60 mV over the lock point. An XSPICE sine
       source follows that curve from vctrl, and a kit buffer makes the
       retimer's clock from it. A sine source sets no breakpoints, so the
       step is not cut at every edge.
   * - Divider and delay cell
     - One Verilator model (benches/settle/settle_dividers.sv) counts the
       oscillator's edges as the transistor divider does: a release sampled
       on one edge, a first count of nint + carry - 2 edges, then nint +
       carry, div high for two cycles and dly two cycles later. A run of the
       transistor divider and delay cell at the fitted frequency gives the
       clock to output delay, which the model's outputs take, and checks the
       first count against the model's. Kit buffers bring div and dly to the
       muxes.

The logic and the behavioural dividers share one Verilator model
(benches/settle/settle_cosim.sv), because two vlnggen libraries in one run
crash ngspice.

2. Start
========

The run starts from a 50 ps supply ramp. The bias nodes start from the
levels that the ten-cycle bench's bias runs find at the corner, so the bias is
settled from the start, and vctrl starts at the calibrated level less the
few millivolts that the ramp couples onto it, which a 0.3 ns run measures.
The logic's reset is released 1.5 reference cycles before the close request.
The close request is taken on the reference's rising edge k by the release
flop of the loop level, and both PFDs are released on the falling edge after
it.

A short alignment run of the same start goes to the fourth comparison after
the close. Its first comparison gives the error that the settling run would
start with. The charge that each later comparison puts on the filter, read
from both filter nodes, is the 16 cells' current times the phase error less
that of the lock point, so the comparisons also give the lock point, which
the pump's charge errors move away from zero. The settling run then moves the
reference's edges after edge k, so that its first comparison lies 50 ps from
that lock point, on the side that needs the smaller move. Nothing before the
first comparison changes.

The run then checks that its first error is within 5 ps of the one asked
for, and that no PFD pulse of the first comparisons is wider than 2 Tvco
plus the starting error, which a false start would exceed.

3. Figures
==========

The phase error of each cycle is the reference edge less the charge-weighted
feedback edge, ((16 - m) early + m late)/16. The run has settled when a
20-cycle running mean of it stays within 2 ps of its mean over the last 100
cycles. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - freq_error_ppm
     - Frequency of the oscillator's edges over the last 100 cycles, from a
       least-squares fit, against N times the reference
   * - window_misses
     - Cycles of the last 100 whose reference edge lies outside [pa, pb]
   * - step_error_pct
     - Rms difference of the run's phase error and the loop model's over the
       first 64 cycles, both as 20-cycle running means, in % of the step.
       The model (python/orpal/model.py) takes the fitted Kvco, the 16 cells'
       up and down current from an undrawn pump on its bias, and the corner's
       filter
   * - settle_ns, phase_offset_ps, lock_point_ps
     - Settling time after the close, final mean phase error, and the lock
       point found by the alignment run
   * - ms_per_step, cpu_minutes
     - CPU time of a step of the settling run, and ngspice's CPU time of
       every run of the bench

4. Step and run time
====================

The run integrates with trap and a relative tolerance of 3e-3, at a step
ceiling of 5 ps at tt and ss and 3.5 ps at ff. With the sine source the run
averages 4.9 ps a step at tt and about 3.3 Newton iterations a step, and 80 %
of its time goes to the evaluation of its 597 FinFET devices. A ceiling of
8 ps stopped the tt alignment run at 2.1 ns on a collapsed step, and 4 ps
stopped the ff one at 3.0 ns (doc/failures.rst, 7.9 and 7.15), so the run
cannot be made shorter by its step. It needs about 50 CPU minutes a corner on
an idle machine and over 110 with every core busy,
against a budget of 25, and the budget stands open in signoff/pending.

5. Runs
=======

The settling run gave the figures below on the schematic, from the sign-off
run of a clean clone's ``.ci/run`` at commit 017c9a0 (the pump cell with
follower-held dumps). Every core of the machine was busy for the first hour
of these runs, so their ms a step and CPU minutes read high against an idle
machine.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss
     - ff
   * - freq_error_ppm
     - -0.18
     - -2.01
     - not finished
   * - window_misses
     - 0
     - 0
     - not finished
   * - step_error_pct
     - 5.7
     - 7.6
     - not finished
   * - settle_ns
     - 360
     - 328
     - not finished
   * - lock_point_ps
     - -25.3
     - -26.6
     - not finished
   * - first_error_ps
     - -76.1
     - -77.1
     - not finished
   * - phase_offset_ps
     - -19.8
     - -21.2
     - not finished
   * - phase_rms_ps
     - 16.8
     - 16.8
     - not finished
   * - vctrl_final_v
     - 0.2959
     - 0.3132
     - not finished
   * - ms_per_step
     - 36.6
     - 36.1
     - not finished
   * - cpu_minutes
     - 113.1
     - 111.3
     - not finished

At tt and ss the loop settled within 360 and 328 ns of the close, with no
window miss and a frequency error of -0.18 and -2.01 ppm over the last 100
cycles, and the model followed the run's first 64 cycles within 5.7 and
7.6 % of the step. The lock point sits about 25 ps before the reference
with the new cell, against +41 ps with the cell whose dumps were parked at
fixed levels, so each run started 50 ps further out, at -76 and -77 ps. The
ff run of the same sign-off failed on the last cycle of its record, which
the phase error read as -1231 ps (doc/failures.rst, 7.16). Read again after
that fix, its waveform gives +3.18 ppm, no window miss, settling at 284 ns
and a final offset of -13.8 ps. Its model agreement was not computed, so the
ff column of the table is left open.

Figure 1 shows vctrl and the phase error of each cycle in the tt run of the
table, drawn by python/orpal/plot_loop.py from its settle.txt.

.. figure:: plots/lock_transient.png

   Figure 1. Lock transient of the settling run at tt, schematic, commit
   017c9a0.
