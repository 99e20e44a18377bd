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

3. Stop rule
============

The phase error of each cycle is the reference edge less the charge-weighted
feedback edge, ((16 - m) early + m late)/16. The settling run is paused at
set times after the close, and at each pause the record so far is read and
judged. The run stops at the first pause at which both of the following
hold:

* Phase. A 20-cycle running mean of the phase error stays within 2 ps of
  its mean over the last 100 cycles, from before those cycles begin. The
  band widens to the running mean's own wander inside the last 100 cycles
  plus 1 ps, up to 4 ps, because the code pattern is not exactly periodic.
* Frequency. The oscillator's frequency error against N times the
  reference is within 2.5 ppm both over the last 100 cycles and over their
  later 50. The later half catches a frequency that still moves, or one
  that passes through zero while the loop rings.

A phase test alone is not enough. At ss a run judged on phase alone would
have stopped while its frequency error over the last 100 cycles was still
-6.4 ppm at 700 ns after the close, which had fallen to -2.3 ppm at 800 ns.

The pauses and the ceiling are given in the table below, in ns after the
close.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Setting
     - Value
     - Note
   * - First pause
     - 600
     - The fastest settling so far (284 ns at ff) puts the earliest stop at 684 ns
   * - Interval between pauses
     - 20
     - Five reference cycles, one period of the code pattern at 0.6
   * - Ceiling
     - 1000
     - The bench fails with the last verdict, and prints no figure

A record that cannot be judged fails the bench at once. This covers a
phase error that is not finite, reference edges out of order or missing
from the last 100 cycles, oscillator edges missing, or a run that ended
before its pause. Such a record is never treated as one that has not yet
settled.

The pauses are set with ngspice's ``stop when time > t`` and the run goes
on with ``resume``, so the transient is one analysis from the close to the
stop. The bench drives ngspice through a pipe (``ngspice -p``), writes the
saved vectors with ``wrdata`` at each pause, and ends every exchange with an
echoed marker, so a crash of ngspice shows as output that ends before its
marker. The log of the exchanges is settle.log in the run folder, and every
pause's verdict is printed in the bench's output.

4. Figures
==========

The figures are listed below.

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
   * - closed_ns
     - Time from the close to the stop
   * - settle_ns, phase_offset_ps, lock_point_ps
     - Settling time after the close, final mean phase error, and the lock
       point found by the alignment run
   * - ms_per_step, cpu_minutes
     - CPU time of a step of the settling run, and ngspice's CPU time of
       every run of the bench

5. Step and run time
====================

The run integrates with trap, a relative tolerance of 3e-3 and a current
tolerance of 1 nA, at a step ceiling of 5 ps at tt and ss and 3.5 ps at ff.
With the sine source the run averages 4.9 ps a step at tt and about 3.25
Newton iterations a step, and about 72 % of its CPU goes to the evaluation
of its 618 FinFET devices, 357 of them in the pump. Raised ceilings
collapsed the step at every corner in three rounds of attempts
(doc/failures.rst, 7.15, 7.17 and 7.18), also when the ceiling was held
through the release and raised only after it, so the run cannot be made
shorter by its step. The retimer's clock path costs about a fifth of the run, because the
kit buffer and the two flops switch in every oscillator cycle, and the
retimer must run on transistors.

The closed run ends at the stop rule of Section 3, so its length follows
the settling time at each corner. Its
decks keep only the vectors that the bench reads, where ngspice would keep
every node at every step (about 7 GB in the ff run), and the tt alignment
deck ran 5 % faster with an unchanged waveform (two runs of the deck of CI
at commit a617ab0 on an idle machine). The bench runs its tuning points,
divider fit, bias runs and cell currents side by side, two at a time, which
shortens its wall time but not its CPU time, and takes the tuning point at
vctrl from the search's last run. signoff counts the bench as one core, so
more side runs would starve the benches that share the machine in CI.

The pump's shared node and level shifters took 107 devices out of the run,
and with the current tolerance the run takes 5 % fewer Newton iterations a
step. The settling run at tt took 4,726 s for
167,040 steps at commit e42e5dd on a machine running 3 to 9 other jobs, against
6,143 s for 167,825 steps at commit 017c9a0 with every core busy. The
budget of 25 CPU minutes a corner is still missed, by three to five
times in CI on a busy machine (Section 6), and it stands open in
signoff/pending.

6. Runs
=======

The settling run gave the figures below on the schematic, from the sign-off
run of a clean clone's ``.ci/run`` at commit 6dee862 (the shared pump node,
22 devices a cell, the ff run stopped 720 ns after the close). The runs at
tt and ss and the first 720 ns at ff are the same as at commit a617ab0,
where the ff run went on to 800 ns and gave +2.39 ppm. All eight cores of
the machine were busy for the first 15 minutes of these runs, and four short
runs of an experiment shared it for about 3 minutes later on.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss
     - ff
   * - freq_error_ppm
     - -0.17
     - -2.27
     - -0.88
   * - window_misses
     - 0
     - 0
     - 0
   * - step_error_pct
     - 5.5
     - 7.6
     - 3.3
   * - settle_ns
     - 372
     - 324
     - 284
   * - lock_point_ps
     - -26.2
     - -26.6
     - -15.3
   * - first_error_ps
     - -76.9
     - -77.0
     - -65.4
   * - phase_offset_ps
     - -19.8
     - -21.0
     - -13.7
   * - phase_rms_ps
     - 16.8
     - 16.8
     - 17.9
   * - vctrl_final_v
     - 0.2959
     - 0.3132
     - 0.3416
   * - ms_per_step
     - 27.5
     - 26.9
     - 25.7
   * - cpu_minutes
     - 86.2
     - 84.5
     - 104.2

At tt and ss the loop settled within 372 and 324 ns of the close, with no
window miss and a frequency error of -0.17 and -2.27 ppm over the last 100
cycles, and the model followed the run's first 64 cycles within 5.5 and
7.6 % of the step. At ff it settled within 284 ns, with -0.88 ppm, no
window miss and 3.3 %. The lock point sits about 26 ps before the reference
at tt and ss and 15 ps at ff, and each run starts 50 ps beyond it (first
errors of -76.9, -77.0 and -65.4 ps). The ff bench took 104 CPU minutes
against 116 at commit a617ab0, and its tuning, divider, bias and cell runs
took 10 minutes of wall time before the alignment run against 13. With the
cell of 29 devices the runs at tt and ss gave -0.18 and -2.01 ppm, 5.7 and
7.6 %, at 113 and 111 CPU minutes (commit 017c9a0).

The runs with the stop rule of Section 3 gave the figures below on the
schematic, from ``signoff sim`` at commit 49f1e16 (ff at commit 44bd6ea) on a machine shared with
other jobs. They started from the same errors and lock points as the runs
above (-76.9, -77.0 and -65.4 ps, -26.2, -26.6 and -15.3 ps).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss
     - ff
   * - closed_ns
     - 780
     - 800
     - 940
   * - freq_error_ppm
     - -0.43
     - -2.24
     - +2.50
   * - window_misses
     - 0
     - 0
     - 0
   * - step_error_pct
     - 5.5
     - 7.6
     - 3.7
   * - settle_ns
     - 368
     - 324
     - 272
   * - ms_per_step
     - 11.4
     - 10.6
     - 10.4
   * - cpu_minutes
     - 33.8
     - 32.6
     - 52.7

At tt the run stopped 20 ns before the fixed length, with -0.43 ppm
against -0.17 ppm. At ss it stopped at the fixed length, with the same
figures. Both runs took about 11 ms a step against 27 ms in CI at commit
6dee862, where every core was busy, so the CPU minutes of the two tables
cannot be compared.

At ff the frequency error over the last 100 cycles wandered between -1.9
and +3.3 ppm in lock (pauses from 700 to 940 ns), and over the later 50
cycles between -2.0 and +6.7 ppm, so the later half held the run until
940 ns, 220 ns past the fixed length, and the figure of +2.50 ppm is one
sample of that wander, met just inside the 2.5 ppm bound. A run at ff can
therefore reach the ceiling with the loop in lock.

Figure 1 shows vctrl and the phase error of each cycle in the tt run at
commit a617ab0, whose figures are those of the table, drawn by
python/orpal/plot_loop.py from its settle.txt.

.. figure:: plots/lock_transient.png

   Figure 1. Lock transient of the settling run at tt, schematic, commit
   a617ab0.
