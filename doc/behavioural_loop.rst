=========================
ORPAL behavioural loop
=========================

1. Design
=========

The behavioural loop closes the ORPAL synthesizer around the real loop logic
in ngspice. Every analog block is an XSPICE or linear model with the loop's
nominal values, and the SystemVerilog of rtl/ runs inside the transient through
d_cosim and Verilator, built by make cosim. The loop is type II, third order,
with a 4 MHz unity-gain bandwidth. It uses the extended-range PFD/DAC of
Meninger and Perrott, "A Fractional-N Frequency Synthesizer Architecture
Utilizing a Mismatch Compensated PFD/DAC Structure", Section II, with two
phase detectors and 16 unit cells. The loop serves to check the logic's timing
against the divider and the cells. It says nothing about the transistors, and
every figure in this note comes from a behavioural run.

The blocks and their models are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Block
     - Model
     - Values
   * - reference
     - d_osc at a fixed control voltage
     - 250 MHz, 50 % duty
   * - oscillator
     - XSPICE square model, edges through an adc_bridge
     - f = fband (1 + 0.3/V (vctrl - 0.35 V)), fband = 0.99 N fref
   * - divider, delay cell, swap muxes, retimers
     - phase_path.v in Icarus Verilog through a second d_cosim
     - M = nint_q + carry loaded at the terminal count, div high for 2 Tvco,
       dly 2 Tvco later, AND-OR muxes ahead of the retimers, 10 ps clock to
       output
   * - phase detectors
     - two d_dff with a d_and reset
     - rising edges, reset delay 40 ps
   * - unit cells
     - 16 cells, each a d_lut mux, a dac_bridge and a linear current source
     - Iu = 6.25 uA, sel = 0 follows path a, sel = 1 path b
   * - loop filter
     - ideal R and C
     - R = 3.5 kOhm in series with C1 = 43 pF, C2 = 3.3 pF
   * - loop logic
     - build/cosim/orpal_loop_cosim.so through d_cosim
     - output delay 20 ps, lut_en and dwa_en high

The oscillator's square model takes the frequency at the end of each time step
into its phase, so the time step is capped at 20 ps. The error this adds for
each pump pulse is half the pulse's frequency step times the time step, about
0.01 ps for the few MHz that a pulse moves the oscillator. Its edges fall on
breakpoints, so the clock carries none of the adc_bridge's time-step jitter.
The band frequency sits 1 % below the target so that vctrl locks at 383.7 mV
and not at the band centre.

2. Start and run
================

Each run starts near lock. vctrl and the filter's inner node start at the
locked value, the divider is released so that the first compared early phase
leads the reference by Tvco (1/2 + eps) + 50 ps, and the phase detectors are
released one cycle before that edge. Here eps is the residue that the logic
holds after its first active falling edge, which sets the code of that edge.
The run lasts 1.6 us, and every figure is taken over its last 100 reference
cycles. Outputs are interpolated onto a 20 ps grid, and the probes use 80 ps
ramps so that crossings on that grid are exact.

The release times are listed below, with edge n the reference's rising edge
n, counted from 0.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Signal
     - Release
   * - rst_n of the logic
     - edge 1 + 0.5 ns, so the first active falling edge is edge 1 + 2 ns
   * - divider reset
     - half a VCO cycle before the oscillator edge that loads it near edge 2
   * - phase detector reset
     - edge 2 + 1 ns, while the reference is high
   * - first compared edge
     - edge 3

3. Figures
==========

The figures printed for each run are defined below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - freq_error_ppm
     - Oscillator frequency from its rising edges over the last 100 reference
       cycles, against N fref with N = nint + (frac | 1)/2^20.
   * - phase_wander_ps
     - rms about its mean of the detector error e_k = Q_k/Icp over the last
       100 cycles. Q_k is the net charge of the 16 cells in cycle k, read as
       the change of C1 v(mid) + C2 v(vctrl) between falling edges of the
       reference, and Icp = 100 uA. With m cells on the late path,
       e_k = m Tvco/8 - x_k, where x_k is the advance of the early phase on the
       reference, so e_k is the time error of the early phase against the
       balance point set by the code.
   * - output_wander_ps
     - rms about its mean of the oscillator's time error at the reference's
       rising edges over the last 100 cycles. The oscillator's cycle count at
       each edge is interpolated between its own rising edges.
   * - settle_ns
     - Time from the first compared edge after which the output time error,
       averaged over 20 reference cycles, stays within 1 ps of its final mean.
       The mean takes out the quantization pattern.
   * - start_error_ps
     - Output time error at the first compared edge, against its final mean.
   * - cpu_s
     - User and system CPU time of the ngspice process, co-simulators
       included.
   * - swap_changes, swap_unsafe, swap_clearance_ns
     - Count of swap changes after the first compared edge, count of those
       made while div, dly, pa or pb was high, and the shortest time from a
       change to an edge of any of them.

4. Results
==========

Each row below was made by python3 sim/behavioural/run_loop.py CASE, with
CASE from its first column, on the committed design. All of them are
behavioural runs with the co-simulated logic, and cancellation, the gain LUT
and DWA are on unless the row says otherwise. The CPU times depend on the
machine's load.

.. list-table::
   :header-rows: 1
   :widths: 16 14 11 11 11 10 10 9 8

   * - Case
     - Run
     - freq_error_ppm
     - phase_wander_ps
     - output_wander_ps
     - settle_ns
     - start_error_ps
     - vctrl_mv
     - cpu_s
   * - lock
     - N = 15.6
     - -0.45
     - 10.5
     - 0.236
     - 428
     - 48.8
     - 383.7
     - 41
   * - cancel_off
     - N = 15.6, cancel_en low
     - -0.29
     - 73.5
     - 1.085
     - 344
     - 23.2
     - 383.7
     - 38
   * - latency_plus
     - N = 15.6, codes one cycle late
     - -0.31
     - 126.1
     - 1.490
     - 420
     - 48.6
     - 383.7
     - 37
   * - latency_minus
     - N = 15.6, codes one cycle early
     - -0.72
     - 128.5
     - 1.595
     - 428
     - 48.7
     - 383.7
     - 27
   * - swap
     - N = 9.6, swap_en high
     - -1.06
     - 16.4
     - 0.359
     - 424
     - 48.5
     - 383.7
     - 27
   * - lut_off
     - N = 15.6, lut_en low
     - -0.16
     - 10.9
     - 0.228
     - 428
     - 48.8
     - 383.7
     - 37

The loop locks at N = 15.6 (3.9 GHz) within 0.5 ppm and settles from a
48.8 ps start in 428 ns. With cancellation off the phase wander is 7.0 times
larger (73.5 ps against 10.5 ps), close to the Tvco/sqrt(12) of an
uncancelled residue, and the output wander is 4.6 times larger. The cancelled
figure is the residue of the first-order Sigma-Delta, whose steps are Tvco/8.
The cancel_off run starts 23 ps from its own lock, because with m held at 8
its locked phase lies 0.1 Tvco away from that of the cancelled loop.

A code applied one reference cycle late or early raises the phase wander to
126 ps and 128 ps, 12 times the cancelled figure and more than the
uncancelled one, because the code then follows the residue of the wrong edge.
This confirms the latency given in "ORPAL loop logic", Section 8. The code
made from the residue of falling edge k must reach the cells at rising edge
k+2, and the logic does so.

At N = 9.6 with swapping active the loop locks and settles, and every one of
205 swap changes came while div, dly, pa and pb were all low, with at least
0.55 ns to the nearest edge of any of them. This is the case of finding R1 in
"ORPAL design review table", Section 2. The phase wander of 16.4 ps scales
with Tvco from the lock run.

With the gain LUT off the figures move by less than 5 %. At this word the
Sigma-Delta's residue sets both wanders, and the LUT's correction of at most
8/1024 Tvco a cycle is lost under it.

5. Latency variants
===================

The latency variants change no file of the product. The late case uses the
deck loop_latency_plus.sp, which places a d_dff on every select line, clocked
by the inverted reference. The logic's outputs move 20 ps after the falling
edge, so each flop takes the code of the cycle before. The swap bit is not
delayed, so this case runs with swap_en low.

The early case applies sim/behavioural/latency_minus.patch, whose first lines
mark it as a deliberate test variant, to a copy of the Makefile and rtl/ in
build/behavioural/latency_minus_logic. The patch brings the accumulator's next
residue out of the accumulator and feeds it to the gain LUT and the modulator
in place of the registered residue, so the DWA registers at falling edge k
the code of the residue registered at that same edge. make cosim in the copy
then builds the library that the run loads.

6. Use
======

python3 sim/behavioural/run_loop.py runs the five cases lock, cancel_off,
latency_plus, latency_minus and swap, and lut_off when named. It runs
make cosim first, compiles phase_path.v with iverilog, writes each run to
build/behavioural/CASE with its deck, its run.inc and the ngspice log, and
prints one line per figure as CASE.FIGURE = VALUE. It then prints its checks
and exits with status 1 if one fails. The checks are listed below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Check
     - Pass when
   * - lock frequency
     - abs(freq_error_ppm) below the specification's 20 ppm lock limit
   * - lock and swap settle
     - settle_ns is found inside the run
   * - cancellation
     - phase_wander_ps of cancel_off at least 3 times that of lock
   * - latency
     - phase_wander_ps of each latency case above twice that of lock
   * - swap
     - swap run within 20 ppm, at least one swap change, none unsafe

Each run takes about 30 to 40 s of CPU time in one thread. Two d_cosim
instances in one deck need distinct irreversible values, or ngspice faults at
the start of the transient.
