======================
ORPAL design failures
======================

1. Scope
========

Each failure met while building ORPAL is kept here with its cause and fix, a
few lines each, grouped by block. A failure that is still open says so.

2. Loop logic
=============

2.1 Keywords as names
   ``cell`` and ``sequence`` are SystemVerilog keywords, and Verilator stopped
   with a syntax error. The variables were renamed.

2.2 Library name from vlnggen
   vlnggen names its library after the first ``.v`` file it is given, so with
   only ``.sv`` sources it wrote a hidden library. The make rule links the
   wrapper in as ``orpal_loop_cosim.v``.

2.3 vlnggen exits 0 on a failed build
   ``ngspice vlnggen`` returned 0 when Verilator failed. The make rule now
   checks that the library exists.

2.4 nint is an ngspice function
   A parameter named ``nint`` evaluated to 0 inside a ``.func`` with no error,
   because ngspice has a built-in function of that name. Decks use another
   name for the integer word.

2.5 Constant select in an always block
   Icarus warned that constant selects inside ``always_*`` are not fully
   supported, on the modulator's code clip. The clip became a continuous
   assignment.

2.6 Modulator test with a constant negative correction
   A test fed the modulator a constant negative LUT correction, which the
   clipped modulator cannot follow, and failed. In the loop the correction is
   always a first difference, and a model of 30 words kept the state between
   -0.1 and 1 step. The case stays in the tests as a listed miss (an expected
   failure), and a case with a first difference was added beside it.

3. Behavioural loop
===================

3.1 Two d_cosim instances crashed ngspice
   Both instances had the default ``irreversible=1``. Distinct values fixed
   the crash.

3.2 XSPICE delay floor
   XSPICE delays below 1 ps and vector ports on ``d_buffer`` were rejected.
   Every delay is at least 1 ps and the buffers are scalar.

3.3 d_osc error on a frequency ramp
   ``d_osc`` samples its control once per half cycle, which left a 2.7 ps
   error on a ramp that did not shrink with the time step. The oscillator is
   the XSPICE ``square`` model with a 20 ps step cap.

3.4 Integrating oscillator through adc_bridge
   The bridge adds up to a time step of jitter, which forced 1 ps steps. The
   ``square`` model removed the need.

3.5 B-source cells dominated the run time
   Sixteen bilinear B-source cells made expression evaluation the main cost.
   Each cell became a ``d_lut`` mux, a ``dac_bridge`` and a linear current
   source.

3.6 Raw phase rms could not show cancellation
   The divider's dither of one VCO cycle dominated the rms of the
   reference-to-early-phase time either way. The wander is now measured on
   each cycle's net cell charge.

3.7 Settling time with cancellation off
   The raw 1 ps band lay below the uncancelled wander. Settling is taken on a
   20-cycle running mean.

3.8 Start phase missed the reference delay
   The reference source's own 1 ps delay was left out of the start phase, and
   was added.

3A. Oscillator and clock buffer
===============================

3A.1 Plain weighted bank
   With each bit adding its own capacitor, the band step grew about five
   times from band 0 to band 63. Nine pair capacitors, each counting only
   while two bits are low, grade the bank to 1.9 to 3.1 % a step at tt.

3A.2 Range underestimated
   A capacitor-dominated ring spreads 3.4 times between ss and ff, so the tt
   range had to be 4.96:1 rather than 3.5:1. The average step is then 2.57 %,
   and the plan's rule of 1.5 to 2.5 % for every step is not met (steps of
   1.86 to 3.14 % at tt). The overlap row is met with over 40 %.

3A.3 Uneven Kvco
   One vctrl device gave a gain that varied threefold across the window. A
   fixed leg with a low-threshold and a high-threshold leg on vctrl gives 27
   to 33 %/V.

3A.4 Floating bank nodes
   An off switch leaves its capacitor floating, and its level settles over
   tens of cycles (up to 1.2 % of frequency at the start of a run, 0.3 % after
   a band change). The bench starts each bank node at its ring node's level.

3A.5 Retimer as the bench's clock load
   A real retimer instance on ck_div made the oscillator bench stop at a fixed
   time at ff on a collapsed step at vctrl, which no tolerance change cured.
   The bench loads ck_div with an equal 2.5 fF, and the cause is still open.
   The loop bench met the same collapse at vctrl and runs with a charge
   tolerance of 1e-16.

4. Charge pump, bias and loop filter
====================================

4.1 Sources switched at the drain
   A long source whose drain collapsed each cycle gave 12 fC of offset and a
   charge that was not linear in pulse width. The current was steered into a
   dump between pulses.

4.2 Self-cascode too slow at pulse speed
   With a 2 to 3 um bottom device the internal node settled in about 10 ns,
   so only the top device's output conductance counted during a pulse (+-5 %
   over the window, -15 % at ss with out at 0.5 V). A 40 nm, 1800-fin bottom
   device brought this to +-3.5 %.

4.3 Dump to the rail
   Parking the down node at vdd added 0.6 fC a pulse. An NMOS follower now
   parks it near 0.4 V.

4.4 Diode replicas in the bias
   Plain replicas put up 3 to 10 % above down, because their drains sat away
   from a cell's. A follower holds the replicas' meeting node, and 2.7 %
   remains at ss.

4.5 Preset amplifier offset
   The five-transistor preset amplifier had -6 mV of systematic offset at ss.
   The feedback device was made 8 % narrower.

4.6 Preset driver leakage
   An slvt pair leaked 63 nA at tt, and lvt brought it to 6.3 nA.

4.7 Preset edge kick
   The preset edge kicked vmid by 0.15 V and broke convergence. A 4 pF hold
   capacitor on vmid limits the kick, and the bench uses a 5 ps step.

4.8 Ten-device cell with switched sources
   A cell of ten devices switched its sources on and off, so each 1700-fin
   source collapsed between pulses and dumped its drain charge into out. A
   256 ps pulse gave 8.6 to 13.8 fC against 1.3 to 2.0 fC, and in the closed
   transistor loop the net fixed charge followed the cell code, so the phase
   error stuck near 1.2 ns. The steered 17-device cell, whose sources stay on
   and are dumped between pulses, was restored (1.71 fC up and 1.60 fC down
   for 256 ps at tt).

4.9 Bias start-up latch
   The first bias latched at about six times its current in a transient from
   zero, because its start-up kick never released. A one-fin kick device, a
   four-fin release device and a 2 MOhm resistor fixed it, and the bias bench
   prints a start-up error.

4.10 Follower-held bias too slow
   A follower holding the copies' shared drain near 0.35 V with 10 pF had not
   settled 400 ns after a supply ramp. A diode-connected up copy with its down
   copy's drain lowered through a resistor settles in 48 ns at tt.

4.11 Up pulse charge from the parked node
   The up source's node parks about 50 mV above out between pulses and gives
   that charge to out at the start of a pulse (+17.6 % at tt). An slvt dump
   device halved it to +8.1 %. The rest is still open.

5. Divider and delay cell
=========================

5.1 Floating TSPC nodes at the operating point
   The dynamic nodes float at DC, so gmin stepping failed. A shunt to ground
   would add leakage as large as the devices' own, so the benches start with
   uic and the loop with a supply ramp.

5.2 Load fighting the precharge
   The first load scheme fought the precharge and the evaluate path, which
   divided correctly but stopped on a collapsed step at ff and -40 C. The
   load devices moved onto the clocked half of the stage, at a cost of five
   devices.

5.3 Reset held div high
   The first reset held div high, so both phases were high while the PFDs
   were released and a stray pulse followed. Reset now holds the load flag
   low and bit 0 at zero.

5.4 dly early by 2.6 ps
   div also drives the delay cell's input, so dly ran 2.6 ps early. A
   balancing capacitor on dly brought it to about 0.6 ps.

5.5 Steps of 8 ps
   At ff and 105 C the 2.4 GHz delay-cell run stopped at 8 ps steps, because
   the devices' charges give no truncation-error control. Every run uses a
   5 ps maximum step.

6. Phase detectors, muxes, retimers and monitor
===============================================

6.1 PFD with a clock-precharged node
   The pulse ended when the clock fell, so the detector lost its frequency
   memory. The precharge device was removed, so the node holds until clear.

6.2 PFD outputs too weak
   Two-fin output inverters into 5.6 fF gave a reset delay of 93 ps and a gain
   near zero of 1.18 to 1.30. Six-fin slvt inverters fixed both.

6.3 PFD reset from internal nodes
   A three-stage reset path from the internal nodes gave runt pulses of 3 to
   9 ps. The reset is taken from the outputs again.

6.4 PFD reset delay spread
   With rvt devices the slow-to-fast ratio of the reset delay was 2.0, which
   leaves no room in a 30 to 60 ps window. Faster thresholds in the reset gates
   and trimmed lengths brought it to about 1.8.

6.5 Monitor hysteresis
   A NAND latch loaded the comparator outputs unequally, which gave 5 to 12 mV
   of hysteresis and up to 6.9 mV of trip error. An inverter on each output
   ahead of a NOR latch brought the error under 0.7 mV.

6.6 Monitor hold loaded one side
   A one-sided hold on one latch output gave about 4 mV of offset per 0.1 fF
   of imbalance and 2 to 4 mV of hysteresis. Symmetric PMOS writers on both
   outputs hold the decision now.

6.7 Monitor reference kicked by its input gate
   With 100 fF on vhi, the wider input gate kicked it by 6 mV and gave a
   2.5 mV trip error. vlo and vhi carry 500 fF.

6.8 Monitor decision at the threshold stops the run
   A comparator deciding within a fraction of a mV of its threshold collapses
   the time step at ff with Gear and 5 ps steps, in the earlier monitor and
   the 24-device one alike. A 40 nm latch and 8 fF hold nodes made it rarer.
   The cause is still open. In lock vctrl sits far from both thresholds.

6.9 PFD under the pump's gate load
   The earlier PFD driving sixteen 1.5 fF gates gave reset delays of 64, 87
   and 48 ps at tt, ss and ff and a gain of 1.39 near zero. The 20-device PFD
   passes the clear between its outputs through two NMOS devices and drives
   80/40-fin inverters (42.6, 53.9 and 34.4 ps). Its load must be matched to
   the restored 17-device cell, which takes the pulses on pass devices.

7. Closed-loop bench
====================

7.1 Kit buffer with 10 uOhm resistors
   The extracted BUFx2 and DFF cells hold 1e-5 Ohm resistors, which made the
   operating point fail and the transient crawl at about 10 Newton iterations
   a step. The loop uses HB1xp67 buffers and resistive bench drivers.

7.2 Operating point of the extracted kit cells
   The DC operating point did not converge with the supplies at full value.
   The supplies ramp from zero in 50 ps.

7.3 Trap integration stalled the core
   With trap, the open-loop alignment run of the whole core took 7.4 Newton
   iterations a step and stopped on a collapsed step at the same time in every
   run. Gear took 3.8 a step and finished, so the loop runs with Gear.

7.4 Alignment near half a reference period
   The first alignment paired each phase with its nearest reference edge, so
   a feedback edge 1.93 ns from the reference flipped between two reference
   edges and the open-loop error seemed to spread over 2.5 ns. Each pa edge is
   now paired with its pb edge first, and the offset is a circular mean over
   the reference period.

7.5 PFDs released before the bias settled
   The bias takes about 48 ns at tt to settle, and the first sequence released
   the PFDs at 14 ns. They are now released at 49 ns.
