=================================
ORPAL closed-loop transistor runs
=================================

1. Design
=========

Two benches run the whole core of spice/orpal_core.sp on transistors with
the loop logic of rtl/ co-simulated through d_cosim and Verilator. Every
analog block is the transistor subcircuit of spice/, every logic output
enters the core through a kit cell, and the reference and the controls come
through 200 Ohm source impedances with 20 ps edges. Both benches take their
supply from {vdd} and the corner's rfac, cfac and cwire.

The ten-cycle bench (benches/cycles.py with python/orpal/cycles_bench.py)
starts the core in lock twice at N = 15.6, once with the feedback 50 ps late
and once 50 ps early, and runs ten reference cycles each. It is the
transistor half of the specification's two-run form of the lock rows, and it
runs at every corner. It carries the whole logic, orpal_logic, brought to its
close request by a fast pre-roll, as the note "ORPAL whole logic in the
ten-cycle run" describes. The whole loop carries the loop core alone. The whole loop (benches/loop.py, ``make loop-whole``)
starts in the same way with a 50 ps error and runs until the loop has
settled plus 100 reference cycles. It stays outside CI, and its runs are
recorded below.

2. Start in lock
================

Every run is set up from short runs at its own corner, as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - Action
   * - Band and vctrl
     - Runs of 4.5 ns of the oscillator with its clock buffer, divider,
       delay cell and retimer search the band at vctrl = 0.35 V, binary as
       the logic would, then a secant on vctrl finds N times the reference
       within 200 ppm.
   * - Bias and cell current
     - The bias with one unit cell steering up and one steering down into
       vctrl settles from zero in 200 ns, and the mean of the two currents
       is the unit current. The supply ramp drags the bias nodes, so short
       runs with all sixteen cells and the filter's 4 pF on vmid correct
       their start levels until the ramp lands them on the settled ones. A
       last run must give the settled current within 1 % from 8 ns on, or
       the bench fails.
   * - vctrl start
     - A run of the first 0.3 ns of the core measures how far the ramp
       couples vctrl up (about 8 mV at tt), and vctrl starts that much
       lower, c1 at the calibrated level.
   * - Alignment
     - The core runs up to its first comparison. The loop closes on one
       request taken at the reference's rising edge at 4.2 ns, so that
       comparison is at 8.2 ns.
   * - Runs
     - Each run repeats the alignment run up to that comparison. The
       reference edges from 8.2 ns on move by the alignment's error
       less the wanted one, which sets the first comparison's error and
       moves nothing before it.

The phase error of a comparison is the charge-weighted feedback edge
((16 - m) pa + m pb) / 16 less the reference edge, with m the cell code in
force at the early edge. It is zero when the cells' charges cancel and
positive when the feedback is late, which pumps up.

3. Ten-cycle figures
====================

The bench prints the figures below. The lock rows read the first three.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Definition
   * - count_errors
     - Cycles, of the ten of both runs, whose count of ck_div rising edges
       between consecutive pa edges differs from nint + carry. The carry is
       the logic's output at the pa edge that starts the cycle, which is the
       one registered at the reference's falling edge before.
   * - correction_ratio
     - Filter charge of the late run less that of the early run, each
       C1 dv(c1) + C2 dv(vctrl) from 1.5 ns before the first comparison to
       1.5 ns before the eleventh, over 16 Iu times the summed difference of
       the ten comparisons' errors. C1 and C2 are read from the loop
       filter's subcircuit and scaled by cfac. A right loop gives 1.
   * - power_mw
     - Supply power of the core over the same window, mean of both runs.
   * - ms_per_step, cpu_minutes
     - CPU time of a step of the two ten-cycle runs, and ngspice's own CPU
       time of every run of the bench.

Each run also checks its first three comparisons. A PFD pulse wider than
two VCO periods and the 50 ps starting error fails the run, because it shows
a start outside lock. A run fails as well when a compared reference edge has
no single pa and pb edge within half a reference period.

4. Integration and step
=======================

The benches integrate with Gear and a fixed step ceiling of 4 ps at tt and
ss and 2.5 ps at ff, at ngspice's default charge tolerance. Trap rang on the
dynamic flops' floating nodes (7.4 Newton iterations a step against 3.8).
Every run starts from a supply ramp, and runs that set node levels skip the
operating point, because at ff it failed with those levels held.

The whole core first ran with a charge tolerance of 1e-16, a hundredth of
the default. That tolerance puts truncation-error control on every 0.15 fF
wire load, so every edge of the ring and the flops held the step down and a
third of the time points were rejected. Without it, a 5 ps step collapsed
within nanoseconds. Runs of the oscillator with its buffer and loads traced
the cause, as listed below (schematic, Gear, default tolerance, 5 ps
ceiling, tt unless named).

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Run
     - Result
   * - Oscillator and clock buffer, band 45 at 0.295 V
     - Collapse at 0.34 ns
   * - The same with the band bank removed entirely
     - Collapse at 0.18 ns
   * - Bands 0, 1, 8 and 16 at 0.295 V (slower edges)
     - 4.9 ps a step, 0.1 % rejected
   * - Band 45 with the gate-tunnelling current off (igcmod = 0) in every
       device
     - 4.9 ps a step, 0.7 % rejected
   * - The ring without its bank, vctrl and en driven stiffly, with the
       buffer's input stage and one tap that drives nothing
     - Collapse at 0.31 ns, clean with 1 fF on the tap
   * - Band 45 with divider, delay cell and retimer
     - Clean at tt with a 4 ps ceiling. At ff, 3.5 ps collapses, and 3 ps
       also collapses at band 22 and 0.32 V, where 2.5 ps is clean.

The off band switches' floating nodes do not bind the step. A step that
spans a whole fast clock edge of the buffer or the flops leaves the Newton
iteration without convergence under the kit's gate-tunnelling model, and the
step then collapses to nothing. The ceiling keeps every such edge at two
steps or more, so no truncation control on the wire loads is needed. Its
margin is small (4 ps against 5 ps at tt, 2.5 ps against 3 ps at ff), so a
run at a crossing of the corners must be watched for a collapse.

The table below compares the two settings on the same 20 ns prefix of the
whole core (band 45 at 0.2946 V, close request at 1.5 ns, schematic, the
core at commit 4329554), from ngspice's rusage.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity at tt
     - chgtol 1e-16, 5 ps ceiling
     - default chgtol, 4 ps ceiling
   * - Accepted time points
     - 13,302
     - 5,120
   * - Mean accepted step
     - 1.50 ps
     - 3.91 ps
   * - Rejected time points
     - 5,869 (30.6 %)
     - 11 (0.2 %)
   * - Newton iterations a time point
     - 3.23
     - 3.81
   * - ms_per_step
     - 30.1
     - 24.6
   * - CPU time
     - 401 s (20 s a ns)
     - 126 s (6.3 s a ns)

At ss the same prefix took 117 s with the 4 ps ceiling (3.91 ps, 0.1 %
rejected, 22.9 ms a step). At ff the 4 ps ceiling collapsed at 0.40 ns.

5. Runs so far
==============

The ten-cycle bench now carries the whole logic, and its figures with it are
given in the note "ORPAL whole logic in the ten-cycle run", Section 6. With
the loop core alone it gave the figures below on the schematic at commit
6dee862, with the shared pump node (22 devices a cell) and the settling run's
tolerances, its decks keeping only the vectors that the bench reads. They
come from the sign-off run of a clean clone's ``.ci/run`` at that commit,
where six to eight cores of the machine were busy throughout these runs.
Every figure but the CPU time is the same as at commit a617ab0.

.. list-table::
   :header-rows: 1
   :widths: 19 27 27 27

   * - Figure
     - tt
     - ss
     - ff
   * - count_errors
     - 0
     - 0
     - 0
   * - correction_ratio
     - 0.984
     - 0.978
     - 1.002
   * - power_mw
     - 3.21
     - 2.05
     - 5.25
   * - ms_per_step
     - 40.9
     - 40.0
     - 36.5
   * - cpu_minutes
     - 22.1
     - 21.5
     - 31.5
   * - First errors
     - +49.9 and -50.1 ps
     - +50.1 and -49.9 ps
     - +49.9 and -50.0 ps
   * - Widest first pulse
     - 452 ps
     - 458 ps
     - 441 ps
   * - Band, vctrl
     - 45, 0.2961 V
     - 63, 0.3132 V
     - 22, 0.3415 V
   * - Unit cell current
     - 6.185 uA
     - 4.830 uA
     - 8.138 uA

Every count matched nint + carry, in the same sequence of 16, 15, 16, 16,
15, 16, 15, 16, 16, 15 in both runs. The charge follows the phase error
with 98 to 100 % of the cells' current. With the cell of 29 devices the same
bench gave 0.983, 0.979 and 1.007 at 28.9, 28.3 and 39.6 CPU minutes on a
busier machine (commit 017c9a0, and 1a81b88 at ff). The bench's budget
is 12 CPU minutes a corner, and it is still missed at every corner
(signoff/pending, ci_cpu_budget).

The runs of the whole loop are listed below, each with ``signoff sim`` of
the loop bench at tt on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Result
   * - Whole core with a stand-in ring and the 17-device cell, 800 ns
       closed (commit 98b4b7e)
     - The phase error settled to a 21 ps offset within about 100 ns, and
       the frequency error read from the waveform was -3.3 ppm over the
       last 60 reference cycles. 5,310 CPU seconds for 173,653 steps. The
       ring was a stand-in, so this is not the committed design's figure.
   * - Whole core with the committed oscillator, 250 ns closed
       (commit 8ee50bd)
     - A false lock: both PFDs saw a reference edge 3.5 ns before the
       divider's first edge. The closing has since moved to one request
       through reference-edge flops, and the whole loop has not been run
       with it.
