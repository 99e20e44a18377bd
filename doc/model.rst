=====================
ORPAL loop model
=====================

1. Design
=========

The loop model (python/orpal/model.py) is a sampled description of the ORPAL
loop with one step a reference cycle. A step runs from one falling edge of the
reference to the next, so the loop logic clocks at its start and the rising
edge lies in its middle, as in the circuit. Inside a step the pump current is
constant between events (the reference edge, the divider's early and late
edges, the ends of the reset pulses), and the filter and the oscillator are
solved in closed form over each interval. Nothing is linearised across a cycle,
so the same model serves for lock, for pull-in from reset and for the
fractional spurs. The logic is the RTL of rtl/loop_logic.sv written again in
Python and checked against it bit for bit in Icarus (tests/test_model.py).

The model takes its parameters from short transistor runs of the blocks at the
corner under test, made by benches/model.py with python/orpal/model_bench.py,
and from the mismatch bench's code in python/orpal/mismatch.py. Noise is not
simulated in the time domain. The jitter is an estimate from the ring's
impulse sensitivity, from .noise of the ring, the pump and the clock buffer at
their bias points, and from
the loop's transfer to the output (python/orpal/noise.py).

2. Equations
============

2.1 Logic
---------

The accumulator adds the 20-bit word with its LSB forced high and hands its
carry to the divider and its residue ε to the modulator. The gain LUT adds the
first difference of ε(1−ε)/(2 Nnom) (Nnom = nint + 1/2, 2^-10 Tvco a step) to
the residue, the first-order ΣΔ quantises the sum to q = 0 to 8 in steps of
Tvco/8, and the code m = 4 + q selects m cells for the late path through DWA
over 16 cells. Swap inverts every select and exchanges the two phase paths
under the LFSR x^28 + x^25 + 1. A carry registered at falling edge k sets the
divider cycle that ends at rising edge k+2, and the code made from the residue
of falling edge k is applied at rising edge k+2.

A test holds this latency (tests/test_model.py). With the plan's nominal loop
at N = 15.6 the model's phase error is 13.3 ps rms over 1,000 cycles in lock.
It is 73.5 ps with cancellation off, which is Tvco/√12, and 128.3 ps and
127.7 ps with the code applied one cycle late and one cycle early
(code_shift = 1 and −1), as in the behavioural loop.

2.2 Phase detectors and cells
-----------------------------

Each path has a tri-state PFD. Its first edge turns on up (reference first) or
down (feedback first), its second edge turns on the other output, and both
stay on for the reset pulse tr. A cell on a path gives its up current Iu,i
while up is on and sinks its down current Id,i while down is on. Cell i has
Iu,i = (Icp/16)(1 + δ/2)(1 + a_i) and Id,i = (Icp/16)(1 − δ/2)(1 + b_i), where
δ is the up/down difference and a_i, b_i are the cell's own mismatch. At the
second edge each cell adds an extra charge Qx(s), taken from the detector run
against the spacing s of the reference after the feedback edge, which holds
the parked-node charge and every other departure from current times width. The
path skew delays path a's feedback edge against path b's.

With m cells on the late path and no errors the net charge of a cycle is

  Q = Icp (m Tvco/8 − x) = −Icp e,

where x is the early phase's lead on the reference, and the phase error is

  e = tref − ((16 − m) tearly + m tlate)/16,

the reference edge minus the charge-weighted feedback edge. It is zero in lock.

2.3 Filter and oscillator
-------------------------

The filter is C2 on vctrl and R in series with C1. With the total charge
q = C1 v1 + C2 v2, the voltage d = v2 − v1 across R, τ = R C1 C2/(C1 + C2) and
a constant current I over an interval t,

  q(t) = q + I t,
  d(t) = dI + (d − dI) exp(−t/τ), with dI = I τ/C2,
  v2 = q/(C1 + C2) + d C1/(C1 + C2).

The oscillator's frequency is a quadratic in vctrl fitted through three points
of its band's tuning curve, linearised about v2 at the start of each interval,
and its phase is the integral of that frequency, which is closed in form with
the expressions above. A divider edge is the time at which the phase reaches
its count, found by Newton's method on the same expressions. The count grows
by nint + carry at each early edge, and the late edge is two cycles after it.

2.4 Lock from reset
-------------------

The model follows the logic's sequence with the cycle counts of the RTL,
which are given below. Every count is in reference cycles, runs from falling
edge to falling edge and is held once, at the head of the sequence's section
in python/orpal/model.py, beside the name of the RTL module it mirrors.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - State
     - Action in the model
   * - Reset, bias, oscillator on
     - The sequencer leaves RESET on the first falling edge after the release
       of reset, then spends 8 cycles in each state. The tracking code is at
       mid-scale (128) from reset.
   * - Preset
     - 50 cycles with vctrl at 0.35 V and the tracking DAC's RC bypassed.
   * - Search
     - 164 cycles with the RC still bypassed: one cycle for the search to
       start, six binary steps from the top bit and one cycle for the
       sequencer to take the result. A step holds its trial band for 27
       cycles, which are 8 settling cycles, 16 counting cycles and 3 cycles
       for the Gray count to pass the two reference flops. A bit stays set
       while the count of oscillator cycles is at most 16 N, so the search
       ends on the fastest band that is not fast at mid-window. The count's
       start phase is taken from the divider start phase.
   * - Close
     - 4 cycles. The loop stays open with preset high for 2 cycles. The
       divider is released at the rising edge of the third cycle and the
       PFDs at its end, 3 cycles after CLOSE is entered.
   * - Lock
     - The window count starts with the sample of the first cycle with the
       PFDs released. Lock is declared 2 cycles after the cycle of the 64th
       sample in a row with the reference between the early and the late
       edge, because the sample and the count each pass a flop. The band steps by one once 16 checks
       in a row have seen vctrl outside 0.25 to 0.45 V. The checks start with
       LOCK and reach the count through the monitor's flop, and a step comes
       no sooner than 65 cycles after LOCK is entered and 64 cycles after the
       last step. The band never steps after lock. A step past band 0 or 63,
       or no lock 2,500 cycles after CLOSE is entered, is a calibration
       failure.

The first lock therefore comes no sooner than 300 cycles (1.200 µs) after
the release of reset, which is the count that the sequencer's testbench
(tb_sequence) measures in the RTL. The band table is exact for the bands
that the bench measured and interpolated in log f between them.

The tracking input acts in every state. vtrk follows the code through the
DAC's RC, or through its bypass during preset and search, and the model
reads vtrk as a fractional code on the measured tracking curve. The code's
hold-off of 625 cycles runs from the entry to CLOSE, so its first step comes
626 cycles after that at the earliest, and the pull-in is left to the band
steps. A warm reset starts with vtrk where a previous run left it, 40 codes
above mid-scale in the bench, so the first count shows whether the bypass
has brought it back in time.

2.5 Temperature sweep
---------------------

While the die sweeps from −40 to 105 °C and back in 1 ms (250,000 reference
cycles), the oscillator's frequency is f(v) of its band times a drift
factor g(T) times the tracking factor h(vtrk). f(v) is the band's curve
measured from ground to the supply at the corner's temperature, through
which a monotone cubic (Fritsch–Carlson) is passed. g(T) is a polynomial in
log f through the band's five temperatures at 0.35 V, normalised to the
corner's own temperature, and h is read from the measured tracking step as
in Section 2.4. The loop locks at −40 °C on the band that the search finds
there, stepped into the inner window as before lock, with the code at
mid-scale. For that search every band is taken to drift as the sweep's own
band. From then on the tracking logic runs as in the circuit: 16 checks
in a row outside the inner window step the code by one towards the
monitor's side, at most once in 625 cycles, and vtrk follows the code
through an RC of τ.

The sweep is too long for the event loop of Section 2.3 (about 0.5 ms a
cycle in Python), so it runs a lean recursion of the same equations. In
each cycle the filter and the oscillator phase advance by the closed forms
of Section 2.3 with no current, the net charge of the cycle, −Icp e, lands
on C2 at the reference edge, and e is the oscillator's phase beyond the
divider's count there, over its frequency. A charge of a pulse a few
picoseconds wide, placed at its edge, is exact to well within the filter's
τ of about 10 ns. A test holds the recursion against the event loop on a
frequency ramp of 480 cycles, within 5 % of the peak error, and against the
closed form of a linear drift, e = (C1 + C2) Tref f0 r / (s² K Icp) for a
frequency that moves as s = 1 + r t, within 1 %.

Both filter nodes are held between ground and the supply, because the pump
cannot drive its output past either rail. The detectors see e less the
reference cycles already slipped. When that reaches a whole reference
period, a reference edge finds its detector's output already on and is
lost, so the pump gives at most Icp Tref in a cycle. The output's phase
against the reference times N keeps every slip, and its peak in oscillator
cycles is drift_phase_ui.

No table is read outside its measured range. A band outside the measured
ones, a vctrl outside a curve measured from rail to rail, a temperature
outside the drift's and a tracking level outside the measured codes each
raise an error. The search may try a band beyond the measured ones only where the
rising bank settles the outcome, that is a band below a measured band that
counts slow or above one that counts fast. A sweep that locks on a band
without a curve from rail to rail is an error as well.

The early phase leads the reference by e + (1/2 + ε) Tvco, with ε the
accumulator's residue and e as the detectors see it, so a cycle is counted
as a window miss when that lead is below zero or above 2 Tvco.

3. Figures
==========

The figures are defined below. Every figure comes from the model with its
parameters from the block runs of its corner.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Figure
     - Definition
   * - spur_dbc
     - Largest sideband over the 28 words of tests/cases/spur_words.txt, with
       swapping, DWA, LUT and cancellation on, the cell draw of mismatch seed 1
       and the worst path skew of seeds 1 and 2. The output phase is taken at
       every falling edge of the reference for 4,096 cycles after 600 cycles of
       settling. A flat-top window reads each tone within 0.02 dB, a tone of
       peak b rad reads 20 log10(b/2) dBc, and offsets below 0.5 MHz are left
       out. The noise-like part of the quantization pattern counts as spurs,
       so the figure is an upper bound.
   * - jitter_ps
     - Integral of the output phase noise from 10 kHz to 100 MHz at 3.2 GHz
       (N = 12.8), summed over the sources of Section 4. It is an estimate,
       since ngspice has no periodic noise analysis and its devices are
       silent in transient.
   * - lock_us
     - Time from reset to lock, Section 2.4, worst over N = 9.6 and 15.6 and
       16 divider start phases over one oscillator cycle.
   * - band_drift_pct
     - Drift of the N = 12.8 band from -40 to 105 C at fixed vctrl, from the
       bench's five temperature runs.
   * - qn_reduction_db
     - Output phase density from 16 to 24 MHz with cancellation off, over
       that with cancellation on, at N = 12.8137 with 16,384 cycles, Welch
       averaged over Hann-windowed segments of 1,024 cycles.
   * - drift_phase_ui
     - Peak of the output's phase against the reference times N, in
       oscillator cycles, over the sweep of Section 2.5, worse of N = 9.6 and
       15.6. drift_ratio and drift_band give that sweep's N and band, and
       drift_window_misses, drift_slips, drift_rail_cycles and
       drift_vctrl_high_v its window misses, reference cycles slipped,
       cycles with a filter node at a rail and highest vctrl.
       tracking_included is 1 only when the sweep has a measured tracking
       step.

4. Noise sources
================

Each source enters the loop at its own place, and the loop's continuous-time
transfer takes it to the output. The open loop is G = (Icp/2π) Z(s) (2π Kvco/s)/N
with Z = (1 + sRC1)/(s (C1 + C2)(1 + sτ)). The sources are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 42 38

   * - Source
     - Simulation
     - Path to the output
   * - oscillator
     - One transient of the ring with 21 charge kicks of 5 fC, 7 on each ring
       node, at phases spread over the cycle, gives the phase shift per charge
       h(x). .noise with every ring node and the starved ground held at 6
       points of the same cycle gives the current noise into each node. White
       noise enters as the cycle mean of h² S, flicker as the square of the
       cycle mean of h √S, and the ground node's noise as frequency noise
       through the starving legs' gain.
     - 1/(1 + G)
   * - pump
     - .noise of the bias with one and with two cells into a held output,
       with every up on and with every down on. A cell's own noise adds as n
       and the shared bias's as n², so the two runs give the 16 cells'
       density, which is scaled by the share of a cycle that a cell is on in
       lock (its pulse and the reset pulse, m = 8). Each operating point is
       the end of a transient from a supply ramp, because it does not
       converge from scratch at the fast corner.
     - Z (2π Kvco/s)/(1 + G)
   * - filter resistor
     - 4kTR at the corner's temperature (R is ideal).
     - C1/(C1 + C2 + sRC1C2) (2π Kvco/s)/(1 + G)
   * - buffer and retimer
     - .noise of each clock buffer stage with its input held at its switching
       point, over the slew of ck_div from the kick run, counted twice for the
       buffer and the retiming flop. Divider edges are retimed on that clock.
     - 2π f G/(1 + G), white to fref/2
   * - quantization
     - The model's own output phase density in lock at N = 12.8, with the
       corner's cells and skew.
     - already at the output

5. Parameters
=============

The bench measures the parameters at its own corner through the schematics
of the blocks. The oscillator runs (vco, clkbuf, and the divider, delay cell
and retimer as the clock's loads) take the frequency of a band at 0.35 V
from the mean period after 1.5 ns, search the band nearest each of N = 9.6,
12.8 and 15.6 by interpolation in log f, and take that band at 0.26 and
0.44 V for its curve. The detector run drives one PFD from kit inverters into
one cell and the gate load of 15 more, with the reference 700, 300 and 60 ps
either side of the feedback edge and level with it, and integrates the cell's
output current. The slopes against the spacing give the up and down currents,
the narrower output pulse gives the reset pulse, and what remains is the
extra charge. The cell currents of mismatch seed 1 and the path skews of
seeds 1 and 2 come from python/orpal/mismatch.py, and R, C1 and C2 from the
loop filter subcircuit with the corner's rfac and cfac.

For the temperature sweep at N = 9.6 and 15.6 the bench takes the drift of
the N = 12.8 band at 0.35 V and its five temperatures, finds the band that
the search gives at −40 °C with it, and measures that band at the five
temperatures. The search is repeated with the new band's drift until the
band stays, at most three times, and every band that a search needs near
its target is measured at 0.35 V first. The sweep's band is then measured
at eight points from ground to the supply. These runs are kept out of the
other figures' band table and out of the plant file, so that those figures
come from the same runs as before.

The parameters below were printed by signoff sim signoff/orpal.toml model
--corner tt, ss and ff at commit 9d0a310, on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Parameter
     - tt
     - ss
     - ff
   * - Band, vctrl and Kvco/f at 2.4 GHz (N = 9.6)
     - 26, 0.366 V, 29.7 %/V
     - 45, 0.371 V, 31.7 %/V
     - 0, 0.348 V, 30.7 %/V
   * - Band, vctrl and Kvco/f at 3.2 GHz (N = 12.8)
     - 37, 0.349 V, 32.0 %/V
     - 55, 0.361 V, 31.0 %/V
     - 14, 0.324 V, 31.7 %/V
   * - Band, vctrl and Kvco/f at 3.9 GHz (N = 15.6)
     - 44, 0.378 V, 30.8 %/V
     - 63, 0.313 V, 27.0 %/V
     - 22, 0.341 V, 30.6 %/V
   * - Cell up current (µA)
     - 6.182
     - 4.799
     - 8.163
   * - Cell down current (µA)
     - 6.186
     - 4.779
     - 8.173
   * - Up/down difference (%)
     - -0.06
     - +0.41
     - -0.12
   * - Extra charge a cell, up event (fC)
     - -0.105
     - -0.118
     - -0.114
   * - Extra charge a cell, down event (fC)
     - -0.109
     - -0.144
     - -0.102
   * - Reset pulse (ps)
     - 44.7
     - 55.9
     - 36.6
   * - Cell sigma, seed 1 (%)
     - 2.58
     - 1.95
     - 3.38
   * - Path skew, b less a, worst of seeds 1 and 2 (ps)
     - -0.97
     - -1.60
     - -0.55
   * - R, C1, C2
     - 3.50 kOhm, 43.0 pF, 3.30 pF
     - 4.20 kOhm, 51.6 pF, 3.96 pF
     - 2.80 kOhm, 34.4 pF, 2.64 pF
   * - Unity-gain bandwidth at 3.2 GHz (MHz)
     - 4.08
     - 3.55
     - 4.49
   * - Phase margin at 3.2 GHz (degrees)
     - 60.1
     - 59.3
     - 58.8
   * - Edge noise a retimed edge (fs rms)
     - 171
     - 375
     - 122


6. Results
==========

The figures below come from the model, with the parameters of Section 5,
from the same runs. The jitter is an estimate from simulated sensitivities
and device noise, with the quantization term included although it is not
random. CPU time is ngspice's own from its rusage lines, mismatch runs
included, and the Python time of the model is given beside it.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - spur_dbc (dBc)
     - -50.26
     - -42.91
     - -48.64
   * - Worst word, offset
     - 10.37, 10.6 MHz
     - 10.003907, 1.007 MHz
     - 10.37, 10.6 MHz
   * - Jitter, oscillator (ps)
     - 0.613
     - 0.862
     - 0.322
   * - Jitter, pump (ps)
     - 1.282
     - 1.454
     - 1.129
   * - Jitter, filter resistor (ps)
     - 0.231
     - 0.291
     - 0.177
   * - Jitter, buffer and retimer (ps)
     - 0.045
     - 0.092
     - 0.035
   * - Jitter, quantization (ps)
     - 0.495
     - 0.414
     - 0.596
   * - jitter_ps (ps)
     - 1.52
     - 1.77
     - 1.33
   * - lock_us (µs), runs at commit 42bc78f
     - 1.380
     - 1.600
     - 1.400
   * - Slowest lock
     - N = 15.6
     - N = 15.6
     - N = 15.6
   * - qn_reduction_db (dB)
     - 22.6
     - 22.8
     - 22.4
   * - cpu_minutes, ngspice
     - 3.46
     - 3.67
     - 5.11
   * - model_cpu_minutes, Python
     - 1.83
     - 1.84
     - 1.81

Every row of the model except drift_lock (Section 6.1) is met at every
corner, with 7.9 dB to the spur limit at ss. The runs were made under the machine's load from other runs, so
their CPU minutes read high. Since the pump cell's dumps follow out
(design failures 4.19 to 4.24), up and down agree within 0.5 % and the extra
charge a pulse is about -0.11 fC at every corner. The near-integer word
N = 10 + 2^-8 is still the worst at ss (1.0 MHz), where the code sweeps
slowly over the whole range of m and the cells' mismatch comes through as a
tone inside the loop's bandwidth, while at tt and ff the worst tone sits at
10.6 MHz at N = 10.37. The cell sigma of seed 1 has grown with the cell's
smaller fin count, and the mismatch bench's unit-cell row is open in the
pending list. The pump's noise sets
most of the jitter, and its density with every cell on is about 40 times
the cells' own thermal noise at 1 MHz, which points to the shared bias. The
lock time follows the RTL's sequence of Section 2.4 and comes from the runs
of signoff sim signoff/orpal.toml model at commit 42bc78f (schematic), while
the table's other figures come from commit 9d0a310. These three runs took
4.88, 4.87 and 5.90 CPU minutes at tt, ss and ff, ngspice and Python
together. The slowest of the 16 start phases needed no band step after the
search at any corner.

The runs at commit ed7335c gave 1.288, 1.508 and 1.44 µs. The model then
counted 23 cycles fewer than the RTL before the first lock, and at ff its
slowest run took a band step while vctrl stood above 0.45 V during the
pull-in, which the hold-off from the entry to LOCK now rules out. The table
below compares the slowest lock of each word in the runs at commit 42bc78f,
read from the bench's log, with the logic bench's phase cases, which close
the RTL around this model (doc/logic.rst, Section 14.4, run at commit
4893aa7). The two agree within 0.03 µs, and at N = 15.6 the model reads
8 ns (2 cycles) above the logic bench at every corner.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Lock from reset (µs)
     - tt
     - ss
     - ff
   * - Model, N = 9.6, slowest of 16 start phases
     - 1.260
     - 1.320
     - 1.228
   * - Logic bench, N = 9.6, 8 start phases
     - 1.272
     - 1.292
     - 1.232 to 1.252
   * - Model, N = 15.6, slowest of 16 start phases
     - 1.380
     - 1.600
     - 1.400
   * - Logic bench, N = 15.6, 8 start phases
     - 1.332 to 1.372
     - 1.572 to 1.592
     - 1.372 to 1.392

Figure 1 shows the phase noise of each source at tt, from the same run
(python3 python/orpal/noise.py on its phase_noise.csv).

.. figure:: plots/phase_noise.png

   Figure 1. Output phase noise L(f) at 3.2 GHz by source, model estimate at tt.

6.1 Temperature sweep
---------------------

The sweep of Section 2.5 was run by signoff sim signoff/orpal.toml model
--corner tt, ss and ff at commit d62a58a, on the schematics, with the
tracking code held at mid-scale because the committed oscillator has no
tracking input. The figures come from the model. The bands, drifts and
curves were measured by that run's oscillator runs, and the table below
gives them for each sweep.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Sweep
     - tt
     - ss
     - ff
   * - Band at N = 9.6 and 15.6
     - 22, 41
     - 40, 57
     - 0, 21
   * - Band's drift from −40 to 105 °C at 0.35 V (%)
     - −14.4, −14.7
     - −13.6, −14.1
     - −15.7, −15.4
   * - Band's range from ground to the supply, over its frequency at 0.35 V (%)
     - 12.1, 12.7
     - 13.0, 12.0
     - 12.0, 11.9
   * - vctrl in lock at −40 °C (V)
     - 0.416, 0.343
     - 0.356, 0.362
     - 0.351, 0.435
   * - First slip, rising (°C)
     - −5.2, 12.7
     - 8.9, 1.7
     - 10.8, −7.5
   * - Peak phase error (UI)
     - 1.07e5, 1.13e5
     - 7.03e4, 1.44e5
     - 8.09e4, 1.95e5
   * - drift_phase_ui (UI)
     - 1.125e5
     - 1.435e5
     - 1.948e5
   * - drift_window_misses, worse sweep
     - 145,831
     - 161,733
     - 175,933
   * - drift_slips, worse sweep
     - 7,208
     - 9,197
     - 12,490
   * - drift_rail_cycles, worse sweep
     - 151,962
     - 167,463
     - 179,405
   * - tracking_included
     - 0
     - 0
     - 0
   * - CPU of the bench, ngspice and Python (minutes)
     - 3.91 + 0.84
     - 3.59 + 0.81
     - 4.55 + 0.74

drift_lock fails at every corner by more than five orders of magnitude, as
expected without tracking (design failure 8.16). Each band drifts by 13.6 to
15.7 % over the sweep, while its whole range from ground to the supply is
12 to 13 %, and at −40 °C the loop locks with 5.0 to 8.0 % of it left
above. vctrl reaches the supply between −8 and 13 °C on the way up, the
detectors then slip a reference cycle once in 14 to 22 cycles on average,
and the loop takes hold again near the same temperature on the way down. The output keeps every
cycle that it lost, so the peak is the phase gathered while the oscillator
ran slow. It is largest at N = 15.6 at every corner, by about twice at ss
and ff. The ff sweep at
N = 15.6 locks on band 21 at 0.435 V, where the search puts it, one band
below the band that the parameter table of Section 5 uses, which leaves it
the least headroom.

Every other figure that the bench prints at tt is the same as in a run of
commit 52a3ebb at tt, which has no sweep, except the CPU time: the sweep's
oscillator runs raise cpu_minutes from 1.50 to 3.91 and the sweep itself
model_cpu_minutes from 0.61 to 0.84. The ss and ff figures of the other
rows were not compared with a run without the sweep.


7. Limits
=========

The model leaves out the following, and each is written here so that no
figure is read for more than it is.

- The sequence of Section 2.4 has the RTL's cycle counts, which a test
  reads from the localparams of rtl/sequencer.sv, rtl/band_search.sv and
  rtl/lock_detect.sv. The band steps and the tracking code share one count
  of monitor checks, where the logic keeps one for each, so a band step also
  restarts the tracking's 16 checks. This matters only with a tracking
  input. The logic bench closes the real logic around this model
  (doc/logic.rst, Section 14).
- The committed oscillator has no tracking input yet, so the bench runs no
  tracking-DAC or tracking-step runs, prints no warm-reset lock time, and
  runs the sweep of Section 2.5 with the code held at mid-scale
  (tracking_included = 0). The sweep takes a measured step, a table of
  frequency against code at fixed band and vctrl, through TRACKING in
  benches/model.py, which also writes it to the plant file for the logic
  bench. Only synthetic steps in tests/test_model.py have run through it.
- The sweep scales the band's curve at the corner's temperature by the
  drift measured at 0.35 V, so the curve's shape is taken not to change with
  temperature, and the search before lock takes every band to drift as the
  sweep's band.
- Lock from reset and the spurs read each band's tuning as a quadratic
  through 0.26, 0.35 and 0.44 V, in the shape of the nearest band with such
  a curve, and they do not check vctrl against that range.
- The noise sources are combined as independent, the ring's sensitivity is
  taken at 3.2 GHz only, and flicker is upconverted through the cycle mean of
  the sensitivity, so the jitter is an estimate and not a simulation of noise.
- The spur record of 4,096 cycles cannot resolve the accumulator's 2^-20
  period, so the figure holds the tones of the word, not that dither.
- Bands that the bench did not run are interpolated, which can move a search
  decision near a tie.

8. Use
======

The settling bench compares the transistors with the model through
phase_step_response(parameters, step_s, cycles), which returns the phase error
of Section 2.2 in seconds at each of `cycles` reference edges after the
reference moves by step_s, from lock after 400 settling cycles. A positive
step delays the reference. With relative=True the same run without the step
is subtracted, which leaves the loop's response without the quantization
pattern. LoopParameters holds fref_hz, ratio, kvco_hz_per_v, icp_a, r_ohm,
c1_f, c2_f and vctrl_v, and defaults for the rest, which are the plan's
nominal loop with ideal cells.

The bench runs under signoff as bench model (signoff sim signoff/orpal.toml
model --corner tt). python3 benches/model.py --without-mismatch runs it with
ideal cells and no skew for a quick look, prints mismatch_included = 0 and
exits with status 1, so that its figures never stand for the corner. The
model's own tests are in tests/test_model.py.

9. Planted fault
================

The faults check plants tests/faults/filter_resistor_decade.patch in a copy
of the project. The patch types the filter resistor R1 of
spice/loop_filter.sp as 35k in place of 3.5k. The bench reads R1 from that
subcircuit (Section 5), so the model's loop gets ten times the proportional
gain, its crossover moves past the C2 pole and the phase margin at 3.2 GHz
falls to 9 to 12 degrees. The peaking lifts the tones near the crossover,
and frac_spur fails at every corner. The jitter and lock rows stay within
their limits, so the fault is entered with fails = "spec:frac_spur".

The table below compares the model's figures without and with the fault.
Both come from one run of signoff run --only faults at commit da098d3, on a
configuration cut down to the model bench and its rows. The clean figures
are from its run without the fault, the faulty ones from the planted copy.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - spur_dbc, clean (dBc)
     - -50.29
     - -40.49
     - -43.90
   * - spur_dbc, with the fault (dBc)
     - -34.00
     - -33.38
     - -30.56
   * - Worst word and offset, with the fault
     - N = 9.6, 7.54 MHz
     - N = 9.6, 6.71 MHz
     - N = 10.37, 10.60 MHz
   * - Phase margin at 3.2 GHz, clean and with the fault (degrees)
     - 60.1, 10.0
     - 58.9, 8.6
     - 58.8, 12.3
   * - jitter_ps with the fault (ps)
     - 3.95
     - 4.58
     - 3.43
   * - lock_us with the fault (µs)
     - 1.324
     - 1.584
     - 1.284
   * - CPU with the fault, ngspice and Python (minutes)
     - 2.41 + 1.58
     - 3.41 + 1.68
     - 4.03 + 1.85

The copy runs only the row that the fault names, so the fault costs three
runs of the model bench, about 15 CPU minutes. In a whole sign-off run the
clean figures come from the run's own spec check. Note that signoff run
--only faults on its own first runs every row without the fault, the
settling and ten-cycle runs included.
