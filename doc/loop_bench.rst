==========================
ORPAL closed-loop bench
==========================

1. Design
=========

The closed-loop bench (benches/loop.py, with python/orpal/loop_bench.py) runs
the whole core of spice/orpal_core.sp on transistors at the typical corner,
with the loop logic of rtl/ co-simulated through d_cosim and Verilator. Every
analog block is the transistor subcircuit of spice/, every logic output enters
the core through a kit cell, and the bench feeds the reference and its controls
through 200 Ohm source impedances with 20 ps edges.

The bench starts from the band, vctrl and cell state of lock with a 50 ps phase
error, as follows.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Step
     - Action
   * - Band and vctrl
     - Short runs of the oscillator with its clock loads search the band at
       vctrl = 0.35 V, binary as the logic would, then a secant on vctrl finds
       N times the reference within 200 ppm.
   * - Alignment
     - The whole core runs open, with both PFDs held in reset, and the
       reference is compared with the charge-weighted feedback edge
       ((16 - m) pa + m pb) / 16 over six reference cycles.
   * - Closed run
     - The divider release moves by whole VCO cycles and the reference by the
       rest, so that the first edge is 50 ps from lock. The PFDs are released
       while the divider is held, so both phases are low, and the divider after
       them.

The phase error of each reference cycle is the reference edge minus the
charge-weighted feedback edge, which is zero when the cells' charges cancel.
The run has settled when an 8-cycle mean of the phase error stays within 2 ps
of its mean over the last 100 reference cycles. Over those 100 cycles the bench
takes the frequency from a least-squares fit of the VCO edges against N times
the reference (freq_error_ppm), the supply power of the core (power_mw), and
the CPU time of a step (ms_per_step).

2. Run time
===========

The whole core is one transient, so its CPU time is the product of its devices,
its steps and its Newton iterations. The figures below were measured on this
machine while the core was built, from ngspice's rusage of the alignment and
closed runs (schematic, tt).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - Largest step that converges
     - 5 ps (7 and 10 ps stop at the oscillator's start)
   * - Newton iterations a step, Gear
     - 3.8 to 4.1 (trap: 7.4, and a stall)
   * - CPU a device and iteration
     - 11 us on an idle machine, 12 to 14 us loaded
   * - Steps of a run settled plus 100 cycles
     - about 160,000 (0.8 us) and 18,000 for the alignment

With the accurate 17-device pump cell the core holds about 630 transistors, and
the whole run needs about 80 CPU minutes, over the 60 minutes that a bench may
take. The bench therefore counts the transistors of the expanded core and the
planned steps before it starts, and stops with a failure when their product is
over the device-step budget of the 60-minute limit, less a fifth for a loaded
machine. ``make loop`` runs the same bench past the budget (loop_whole, with a
120-minute limit) and draws the lock transient.

3. Runs so far
==============

No whole-core run has reached the settled window yet. The runs made while the
core was assembled are listed below, all at tt on the schematic, each with
``signoff sim`` of the loop bench in a scratch clone of the commit named.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Result
   * - Core with stand-in oscillator and clock buffer, 10-device pump cell,
       100 ns closed (signoff sim of the loop bench in a scratch clone)
     - The alignment found the feedback 98 ps from lock with a 45 ps spread
       over six cycles, as the Sigma-Delta's quantization predicts. Closed,
       the phase error grew to about 1.2 ns and vctrl fell from 0.34 to 0.26 V:
       the 10-device cell dumps a fixed charge of about 9 fC a pulse, so the
       net charge follows the cell code and not the phase. 25,313 steps took
       769 s (30 ms a step, 4.1 iterations a step, loaded machine).
   * - Core at commit 98b4b7e with the steered 17-device cell and a first-cut
       14-device ring in place of the oscillator, which had not landed yet
       (637 transistors, 800 ns closed)
     - Band 15 at 0.3432 V gave 3.8993 GHz. The alignment found the feedback
       135 ps from lock with a 48 ps spread. Closed, the 8-cycle mean of
       the phase error fell from 35 ps to a steady 21 ps offset within about
       100 ns and held it, but one disturbance near 690 ns put the bench's
       settling point at 756 ns, less than 100 cycles before the end, so the
       bench reported no figures. Read from its waveform: frequency error
       -3.3 ppm over the last 60 reference cycles and +4.0 ppm over the last
       20. The transient took 5,310 CPU seconds for 173,653 steps (30.6 ms a
       step, 88.5 minutes). The ring was a stand-in, so this is not the
       committed design's figure.
   * - Core at commit ec7849b with the committed oscillator (653 transistors,
       300 ns closed)
     - The calibration chose band 45 at 0.2946 V (3.9004 GHz). The alignment
       ran at about 3 ns of simulated time a minute on the loaded machine and
       was stopped unfinished at the end of the session.
