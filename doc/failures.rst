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

2.7 Wide ports through vlnggen
   The whole logic's wrapper first had a 64-bit output vector, and in ngspice
   its upper half repeated the lower half. vlnggen's shim sets and reads port
   bits through a 32-bit integer shift. The wrapper now has vectors of at most
   32 bits, declared in vlnggen's order (ports of up to 16 bits first), and a
   test reads the generated headers for that order. ``ref`` is a
   SystemVerilog keyword, so the top's reference port is the escaped name
   ``\ref``.

2.8 VCO counter cleared at each gate
   The VCO-cycle counter first reloaded at the start of each counting gate,
   so its Gray code could change several bits in one VCO cycle and the
   crossing to the reference domain was no longer safe. Its unit testbench
   caught it. The counter now runs freely and the search takes the difference
   of the counts sampled before and after the gate.

2.9 Preset against the pump on a restart
   On a restart from a closed loop, preset rose one cycle before the release
   flops had put the PFDs and cells back in reset, so the preset driver drove
   against the pump. The random testbench of the whole logic caught it.
   preset is now gated by the pump enable.

2.10 Model's start-up sequence out of step with the logic
   The model's lock from reset counted 24-cycle search steps and left out the
   reset edge, the search's entry and exit edges and the lock detector's two
   flops, so its first lock came 23 cycles (92 ns) before the logic's 300. It
   also allowed a band step 16 checks after the release, where the logic's
   hold-off runs from LOCK, so at ff it took a band step the logic never takes.
   The model now carries the logic's counts, and a test reads them from the
   RTL's localparams.

2.11 Compressed preset in the pre-roll
   In the ten-cycle run's first whole-logic run the logic's preset drove the
   filter through a pre-roll of about 1 ns, which pulled vctrl from the
   calibrated 0.296 V to 0.352 V at tt with c1 only part of the way. The run
   started about 1.5 % off frequency, in a state the loop never reaches, and
   the late run drifted by about -80 ps over its ten cycles. The deck now
   holds the core's preset low and checks that the logic's preset falls on
   the close-request edge.

2.12 Verilator reset without a clock edge
   Verilator starts every flop at zero and applies an asynchronous reset only
   on an edge of the clock or the reset. With no clock during reset the
   shadow word stayed zero, and the sequencer went from PRESET to FAIL for
   nint below 9. The pre-roll runs two clock cycles under reset.

2.13 d_source rows before 100 ps
   ngspice's d_source queues each row 100 ps ahead of its time, so a row
   earlier than 100 ps is never reached and silently holds back every row
   after it. The pre-roll's first row is at 100 ps or later, and its test
   fails on a missing output.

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
   tolerance of 1e-16. The step ceiling of 3A.6 replaced the stand-in with
   the real load in every oscillator bench run that sets a figure.

3A.6 Collapsed step under the real clock load
   With the divider, delay cell and retimer on ck_div, band 0 at tt stopped
   on a collapsed step at 0.57 ns with 14.5 ps steps, and at 1.75 ns under
   an 8 ps ceiling. With nothing on ck_div the same collapse came at tt, ss
   and ff (steps of 14.5, 25 and 7.8 ps), while the 2.5 fF stand-in ran at
   every corner. As in 7.12, a step that spans a fast edge on the clock net
   or in the flops fails Newton under the kit's gate-tunnelling model. The
   runs on the real load step at most 4 ps, or 1/170 of the period of band 0
   at 0.26 V where that is shorter (2.5 ps at ff), and none has stopped at
   tt, ss or ff. The ceiling now also follows cfac (3A.9).

3A.7 Real clock load over the CPU budget
   The real load makes a step about three times as costly (8.7 ms against
   2.7 ms at tt), and the ceiling multiplies the steps of the slow bands, so
   the whole sweep on the real load was estimated at 9 to 17 CPU minutes a
   corner against 6. The bench now surveys the 192 points with the stand-in
   and repeats on the real load only the runs that set a figure, about 20 a
   corner. At tt the real load moved the mean frequency by 0.002 % from the
   stand-in in band 0, and by 0.004 % from no load at all in band 32 (over
   18 cycles), so the survey picks the same runs.

3A.8 Frequency read before the ring had settled
   The bench took the mean of rising edges 3 to 7, which in band 63 fall
   from 0.44 ns while the ring settles over about 0.7 ns, so fmax read
   0.2 % low at tt. A fixed settling time of 0.7 ns alone then left the
   first cycle in the window of the slow bands at ss, where the gain read 38
   to 49 %/V. The ring now settles for two cycles and at least 0.7 ns. At 55
   steps a cycle the period alternates by about 0.1 % from cycle to cycle
   (not at 1.5 ps steps), so the mean is taken over two cycles. An error of
   0.1 % in one frequency moves an overlap by 2 to 3 points: the worst pair
   at tt (bands 59 and 60) reads 39.8 %, against 42.2 % from runs of 20
   cycles at 1.5 ps steps on the stand-in.

3A.9 Step ceiling at fast devices with passives high
   At ff with rfac and cfac at 1.2 the ring ran 1.47 times slower, but the
   flops on ck_div kept the edges of fast devices. The ceiling of 3A.6, taken
   from the ring's period, rose from 2.53 to 3.72 ps, and 9 of 19 runs on the
   real load stopped on a collapsed step. ngspice named vctrl only because it
   is the deck's first free node. The ceiling is now the period of band 0
   divided by cfac and by 212.5: ff and ss keep theirs, tt goes from 4 to
   3.73 ps and the crossing gets 2.48 ps, where every run completes (2.70 ps
   still stopped one).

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

4.12 Bias start-up that held itself on
   The kick pulled c, and through NC2 also a, so low that the release on a
   could not act until the supply passed about 0.63 V at ff and -40 C, and
   then the release fed itself. The supply curve folded and the operating
   point failed. The release now senses vlo, a copy of the core current that
   the kick raises, and RS is 500 kOhm. The bench reads its levels from a
   supply sweep from zero.

4.13 Bias headroom when cold
   At -40 C and 0.665 V, NC2 was left with under 40 mV of drain voltage, b
   rose to the rail and the current fell by up to 11 %. lvt devices in the
   core mirror and its copies lift c by about 60 mV, and vbn now moves 0.13 %
   over supply at ff.

4.14 Loop filter bench at ff
   The operating point under .ic failed with the bias in the deck. The bench
   ramps the supply with uic, has one bias per filter, and presets at 3 us,
   after vmid has settled through about 59 kOhm and its 4 pF hold. The
   preset now rises at 2.2 us to save a quarter of the run. In `signoff sim`
   runs of the bench on the schematic at ss, at commit a5c0dd7 and with the
   earlier preset, the preset error moved by 0.002 mV and the drive by
   0.001 mA.

4.15 Up pulses under real PFD pulses
   The PMOS pass muxes let the up switch's gate fall slowly, so the up node
   parked 130 mV under out and the slow self-cascode node took that level.
   Under real PFD pulses the up current was 10 % under down at tt, with a
   bow of 6 to 8 %. Transmission-gate muxes and a two-fin lvt park device
   give -0.3 % at mid-window.

4.16 Up against down across the window
   With fixed park levels the pulses follow the output conductance of the
   20 nm top devices, which gave 5.3 % of drift across the window at tt and
   8.5 % at ss. 40 nm top devices halved it. The bias copies must follow
   them, and ss is still open at 7.0 %, 6.4 % of it from the copies.
   Closed by 4.19 to 4.22: up against down now stays within -0.96 to
   +0.74 % over the window at every corner (cp_cell testbench, schematic,
   commit e42e5dd).

4.17 DAC gain at the low end of the window
   A fixed charge per pulse does not move the gain, because every cell gets
   an up and a down pulse each cycle. At 0.25 V, though, the reset pulse does
   not finish the park nodes' charge exchange, which gives a gain of 0.985
   at ss. A park level that tracks out is the intended fix, and it is open.
   Closed by the follower-held dumps of 4.21: the gain is now 0.997 to
   0.998 at every corner (cp_cell testbench, schematic, commit e42e5dd).

4.18 Operating point with cells on the bias at ff
   Newton, gmin and source stepping diverge at the bias core once cells load
   vbn and vbp at ff, even with a single cell. The pump benches take a
   transient operating point, and the cause in the bias is open.

4.19 Bias copies behind the cell's top devices
   The bias copies of the top devices were still 20 nm long after the cell's
   moved to 40 nm. Copies at the cell's length brought the worst up against
   down at ss from 7.0 to 5.3 %, and the bias bench's replicas still gave up
   5.0 % over down at 0.35 V at ss. Figures in 4.19 to 4.24 come from the
   schematic, through ``signoff sim signoff/orpal.toml BENCH --corner C`` on
   the cp_cell, bias and pfd testbenches, unless they name a trial run.

4.20 Diode copies out of saturation when hot
   A diode copy runs at Vds = Vgs. With bottom devices of 1800 fins at 40 nm,
   the up copy sat at 0.10 V at ss and 105 C, about three thermal voltages,
   and lost about 5 % of its current against the cell at mid-window. RZ could
   not follow this over temperature, because it held the down copy's drain at
   0.21 V at ss but 0.11 V at ff. The bottom devices are now 450 fins at
   160 nm, the same gate area, which lifts Vsg to 0.18 V at ss. The replicas
   agree within 0.65 % at every corner, and RZ is 20 kOhm.

4.21 Fixed park levels
   With p parked near 0.31 V and q near 0.34 V at ss, a pulse moved them by up
   to 170 mV. Each pulse exchanged up to 0.47 fC with out at its edges, and the
   node inside each source, which settles over several hundred picoseconds,
   held its park state through the short pulses, so the pulsed current
   followed the top device's own output conductance. Up against down drifted
   by 5 % across the window at ss, against 2.9 % in a DC trial run, and that
   difference times the fixed charge, with the reset pulse not finishing the
   exchange, gave a gain of 0.985 at ss and 0.988 at ff. Each dump is now
   held at out by a follower pair (NG with NUD for p, NH with NDD for q)
   behind a switch matched to the pulse switch. p and q park within 32 mV of
   their pulse levels at every corner, and the worst fixed charge fell from
   0.73 to 0.19 fC.

4.22 Park offset through the top devices
   The remaining park offset still moves the current of a short pulse through
   the top device while the inner node holds. In trial runs of the cp_cell
   testbench's deck with top devices of 160 fins, up against down at
   mid-window was -1.3 % at ss and +1.4 % at tt, and with 80 fins it reached
   +2.0 % at ff. Top devices of 40 fins keep every corner and control level
   within -1.3 to +0.8 %.

4.23 Dump switch drivers in the reset pulse
   With two-fin inverters on mn and kn, the dump switches' gate charge reached
   out late in the 34 ps reset pulse at ff, and the gain at 0.25 V was 0.9896.
   Four-fin inverters give 0.9996 there.

4.24 Follower bias in the bias bench's load
   The cells' follower bias devices were first added to the bias bench's gate
   load with their drains on the 0.35 V load sources. Near zero supply those
   drains sat above vdd, the devices conducted backwards, and the supply sweep
   stopped at 0.02 V at ff. They are now gate-only loads.

4.25 Shared level shifters at one cell's current
   Once the cells shared one pump node, one enable switch and one level
   shifter a direction, the cp_cell testbench gave a DAC gain of 0.9954 at
   tt and 0.9939 at ss, against 1.003 with a shifter in every cell. The
   figures come from ``signoff sim`` of that testbench on the schematic,
   with the shifters at 0.35 uA a cell. The cells on one path kick gu and gd
   when their dumps switch, and the other path's cells, parked on the same
   levels, carried the kick into their next pulse. Driving the shifters
   from the held output instead of the pump node moved the gain by less than
   0.1 %, and four times the follower current gave 0.9991 to 1.0004 at ss
   in a trial run of the same deck. The shifters now run 1.4 uA a cell.

4.26 Bias bench sweeps at slow devices and -40 C
   At ss and -40 C many nodes near zero supply and in the disabled core are
   held only by leakage, and the bias bench's supply sweeps needed up to
   several hundred Newton iterations a point (3,462 over 148 points, against
   422 at tt). Past ngspice's default limit of 50 the points fell to gmin and
   source stepping, which failed, so no row was measured. Supply ramps from
   zero over 50 ps to 100 us all started the bias into the sweep's state, so
   the circuit was kept. The bench raises the DC iteration limit to 1,000 and
   runs a falling sweep that must retrace the rising one within 1 %, so a
   fold cannot pass unseen.

4.27 Bottom sources in weak inversion
   NN1 and NP1 (450 fins at 160 nm) ran about 0.10 V under threshold, with a
   gm/Id of 35 to 37 /V at tt and 44 to 47 /V at ff. The mismatch bench gave
   a cell sigma of 3.47, 2.71 and 4.41 % at tt, ss and ff against the
   specification's 3 %, because its fin-count rule gives the 160 nm gate no
   credit. Each bottom device now sits on an ideal 6 kOhm*rfac resistor
   (37 mV at every corner), and the bias copies and the pump's level-shifter
   bias carry the same resistor scaled by their fins. The mismatch bench
   gives 1.38, 1.27 and 1.46 % at tt, ss and ff with the path skew unchanged
   (1.35, 1.93 and 0.98 ps), from ``signoff sim`` on the schematic at commit
   6aadaec.

4.28 Up steering switch without headroom when cold
   At ss and -40 C with out at 0.45 V, NU, an 8-fin nmos_slvt with its gate
   at vdd, had 0.214 V of Vgs against a 0.240 V threshold and dropped
   0.176 V, so NP2 and NP1 left saturation. The cp_cell testbench gave up
   28.3 % under down and a DAC gain of 0.972 there. All four steering
   switches are now transmission gates with 4-fin PMOS halves. The NMOS
   gates take mt from a 2-fin pass gate and the PMOS gates take mn from the
   existing inverter, both on the mux output, so the halves switch within
   1.5 ps of each other at ff. At ss and -40 C up against down is now -0.10
   % and the gain 1.0028. Over every corner at 25 C, -40 C and 105 C each
   run's worst level lies between -0.10 and +1.31 %, single levels reach
   -0.33 %, and the gain stays within 0.9963 to 1.0077 (cp_cell testbench,
   schematic, commit 5c026b5).

4.29 Down copy starved by the degenerated bias
   With RZ left at 20 kOhm, the degenerated copies pulled vbp 37 mV lower
   and lifted the down copy's source by 37 mV, so at ss and -40 C the down
   copy's drain z sat at 85 mV and the copy left saturation. The up copy,
   which carries what the down copy sinks, was set low, and a DC operating
   point of one up and one down cell on the bias gave up 5.1 % under down
   over the whole window (trial deck, not a testbench). RZ is now 6 kOhm,
   which puts z near the cells' q at mid-window. The same trial deck gives
   -0.19 to +0.03 % at ss and -40 C and -0.26 to +1.09 % over the other
   corners and temperatures.

4.30 DAC gain bent by the testbench's charge integral
   The crossing fast_passives_high (ff devices, rfac and cfac 1.2, 0.735 V)
   missed pump_dac_gain with 1.0124 at -40 C and 1.0071 at 105 C, and the
   gain read 1.0021, 0.9981 and 1.0077 at tt, ss and ff (cp_cell testbench,
   schematic, commits 52a3ebb and 5c026b5). The testbench took each cycle's
   charge with INTEG, which applies Simpson's rule over runs of equal time
   steps. Under the trapezoidal integrator the source current rings from
   step to step after each pulse edge, and the charge that the integrator
   moves is the trapezoid sum of that current. A trial deck with the
   testbench's own text at the crossing and -40 C (schematic, cell as at
   commit 52a3ebb) gave window charges on the down path at 0.35 V that
   differed from the trapezoid sum over the same time points by up to
   0.018 fC, by a different amount in each cycle. The gain at 0.35 V was
   1.0124 from INTEG and 1.0011 from the trapezoid. With 0.5 ps steps the
   two gave 1.0022 and 1.0023, and with Gear integration at 2 ps they gave
   1.0091 and 1.0018.

   The cell itself bends the charge little. In the same deck the current
   from 60 ps into a pulse holds within 0.1 % over widths of 185 to 603 ps
   (5.191 to 5.196 uA down, 5.246 to 5.250 uA up), and the charge at a
   pulse's start is the same for every width within 0.002 fC. NDD carries
   no current while q is on out, so qd climbs from 0.36 V to 0.47 V 300 ps
   into a down pulse and 0.48 V at 560 ps, and the down pulse's end charge
   grows by 0.006 fC from 191 to 603 ps, about 0.1 % of gain over codes 4
   to 12. pd falls to 0.26 V within 20 ps of an up pulse's start and then
   holds, so the up pulse's end charge does not change with width. Holding
   vbn and vbp, gu and gd, or ps and ns on 1 nF each moved the trapezoid
   gain by -0.15, +0.04 and +0.04 points of a percent, so no slow node
   dominates.

   The testbench now reads each window's charge off the running trapezoid
   integral and runs 0.1 ns longer, so that the last window's end can be
   sampled. The cell is unchanged. At 2 ps steps the trapezoid still reads
   about 0.1 % under the 0.5 ps run. The table below gives each run's worst
   level (cp_cell testbench, schematic, commit 8dbc036, the crossings from
   ``make crossings`` at the same commit).

   ====================  ======  ===============  ========
   Corner                Temp    Up against down  DAC gain
   ====================  ======  ===============  ========
   tt                    25 C    0.34 %           1.0023
   tt                    -40 C   0.61 %           1.0017
   tt                    105 C   0.78 %           1.0024
   ss                    105 C   -0.39 %          1.0015
   ss                    -40 C   -0.09 %          1.0017
   ff                    -40 C   1.01 %           1.0021
   ff                    105 C   1.03 %           1.0027
   slow_cold             -40 C   -0.09 %          1.0017
   slow_cold             105 C   -0.39 %          1.0015
   fast_hot_low          105 C   0.77 %           1.0026
   fast_hot_low          -40 C   0.70 %           1.0021
   slow_passives_low     105 C   0.66 %           1.0022
   slow_passives_low     -40 C   -0.13 %          1.0015
   fast_passives_high    -40 C   1.17 %           1.0032
   fast_passives_high    105 C   0.86 %           1.0013
   ====================  ======  ===============  ========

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

5.6 Release asynchronous to ck
   rst reached every counting flop directly. In a 16-phase release sweep at
   tt, a release in the ck-high half sent a full stray div pulse (7 of 16
   phases), and a release just after a ck edge counted one edge short. The
   first div also came nint edges after the release, two more than the first
   pa allows. One flop now samples rst, a gate passes the release only in the
   ck-low half after load_n has precharged, and reset holds the count at the
   load state plus two, so the first count is the same at every release phase
   and corner.

5.7 Collapsed step on the clock net at ff
   With a 5 ps step ceiling the divider bench stopped at ff on a collapsed
   step on the clock net at some release phases, the earlier divider too. A
   4 ps ceiling, or a charge tolerance of 1e-16, ran every phase tried. The
   bench uses 4 ps, and the cause is still open.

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
   The latch regenerated in about 2.5 ps, under the loop runs' 5 ps step, and
   an implicit integrator stepping over that faster growth collapsed the step
   when a decision came from a tiny input difference. 8 fF on each latch
   output brings the regeneration to about 10 ps. The bench runs at 5 ps
   steps with the default charge tolerance and includes decisions within
   25 uV of each trip point.

6.9 PFD under the pump's gate load
   The earlier PFD driving sixteen 1.5 fF gates gave reset delays of 64, 87
   and 48 ps at tt, ss and ff and a gain of 1.39 near zero. The 20-device PFD
   passes the clear between its outputs through two NMOS devices and drives
   80/40-fin inverters (42.6, 53.9 and 34.4 ps). Its load must be matched to
   the restored 17-device cell, which takes the pulses on pass devices.

6.10 Retimer of one and two fins
   The first retimer missed the path-skew row at ss, 4.47 ps worst over 20
   seeds with a sigma of 1.88 ps, with the clocked NMOS of the output stage
   and the output PMOS setting most of it. Those devices and the stages that
   drive them were widened (2 to 16 fins), which brought the skew to 1.35,
   1.93 and 0.98 ps at tt, ss and ff. Sixteen fins on every device put a
   glitch of over 100 mV on pa at every clock edge, so the sizes come from
   one-device-at-a-time runs at ss.

6.11 PFD reset under the real cells
   The cells load each PFD output less than the 1.5 fF a gate that the PFD
   was sized for, so the narrowest pulse fell to 29.2 ps at ff. Three-fin
   clear devices give 33.7 to 52.9 ps over corners.

7. Closed-loop benches
======================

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

7.6 Two Verilator libraries in one run
   The settling run first loaded the loop logic and the behavioural dividers
   as two vlnggen libraries, and ngspice crashed at the first time step. One
   Verilator model now carries both, with one input vector and one output
   vector.

7.7 Release flops with an arbitrary power-up state
   The kit flops that release the divider and the PFDs came out of the
   operating point in either state, and one run left both PFDs free, so they
   pumped up for 2 ns from the first reference edge and vctrl rose by 40 mV
   before the loop had closed. Both flops are now cleared while the close
   request is low.

7.8 Breakpoints of a digital oscillator
   The first behavioural oscillator was a digital one with a bridge to the
   transistor blocks. Every edge set two breakpoints, after each of which
   the step restarts small, so the settling run averaged 3.6 ps a step under
   a 5 ps ceiling. A sine source sets none, and the run now averages 4.9 ps.

7.9 Steps above 5 ps
   With a step ceiling of 7 ps or more the settling deck stops within the
   first nanosecond on a collapsed step, whatever the integration method,
   tolerances or supply start. Leaving out blocks showed three contributors:
   the monitor's latch (mended in 6.8), the extracted kit cells on the
   reference and clock nets (the buffers and flops among them hold the
   10 uOhm resistors of 7.1), and the PFD/DAC. The settling run therefore
   keeps a 5 ps ceiling, and the cause in the last two is still open.

7.10 Settled test against the code pattern
   At a fractional part of 0.6 the cell code repeats every five cycles, and
   the phase error carries that pattern at about 25 ps either side. An
   8-cycle running mean kept part of it, so a run of 700 ns never counted as
   settled. The mean now runs over 20 cycles.

7.11 Static phase offset of the pump
   The settling run at tt locked with the reference about 50 ps after the
   charge-weighted feedback edge, where the ideal pump balances at zero. The
   filter's leakage accounts for 0.2 ps of it, so the rest comes from the
   cells' charge errors. Started 50 ps from the ideal balance, the loop took
   over 400 ns to move 100 ps to its own lock point. The bench now finds the
   lock point from the charge of its first comparisons and starts 50 ps from
   that.

7.12 Whole-core step held at 1.5 ps
   The closed-loop benches held ngspice's charge tolerance at 1e-16 to avoid
   a collapse of the step. That put truncation control on every 0.15 fF wire
   load, so the core stepped at 1.5 ps with 31 % of time points rejected, at
   20 CPU s a ns. The collapse itself comes from a step that spans a whole
   clock edge of the buffer or a flop, where Newton fails under the kit's
   gate-tunnelling model, and not from the band bank's floating nodes. The
   default tolerance with a step ceiling of 4 ps (2.5 ps at ff) gives 3.9 ps
   steps, 0.2 % rejected and 6.3 CPU s a ns.

7.13 Settled test against the loop's own wander
   In the first settling runs in CI, at tt and ss, the loop locked with
   -2.1 and -5.5 ppm over the last 100 cycles and no window miss, but the
   bench failed them as unsettled (at 417 and 785 ns, against a window from
   412 ns). The 20-cycle running mean of the phase error wanders by up to
   2.2 ps in lock, because the code pattern is not exactly periodic, which a
   fixed 2 ps band cannot hold. The band now widens to that wander over the
   last 100 cycles plus 1 ps, at most 4 ps, and the same runs settle at 381
   and 369 ns.

7.14 Lock point from far comparisons
   The alignment run's first comparisons lie 100 to 400 ps from lock, where
   each PFD fires the other output and the cells' fixed charge per pulse
   (about 9 fC for 16 cells) changes side. The lock point read there was
   41 ps at tt against the 70 ps that the run settled to, so the start was
   80 ps from lock rather than 50 ps, and the tail took longer. The figures
   print both, and the start is open to a second alignment near lock.

7.15 Settling run over its CPU budget
   The settling run needs about 50 CPU minutes at tt and ss and more at ff,
   against 25. Its 597 FinFET devices take 80 % of the time in their model
   evaluation, at about 3.3 Newton iterations a step, and the step is pinned
   at its ceiling. Three attempts to raise the ceiling failed. A ceiling of
   8 ps ran the ss alignment run (32.5 ns) in two thirds of the time, but the
   tt alignment run stopped on a collapsed step at 2.1 ns; 10 ps stopped at
   0.3 ns at ss, and 4 ps at ff stopped at 3.0 ns. Tolerances moved nothing
   (vntol 1e-4, abstol 1e-9, trtol 1 or 3). The collapse comes back with a
   single inverter of the kit's devices driven by a 3.9 GHz sine through
   100 Ohm at a 20 ps ceiling, under trap and gear, with xmu 0.1 to 0.4,
   gmin 1e-9, rshunt, cshunt, itl4 = 100 and a charge tolerance down to
   1e-16, and with backward Euler. ngspice names the inverter's input as the
   node that does not converge. The same inverter runs at 20 ps with 1 fF on
   its output, so the collapse lives on nodes that hold only the devices' own
   capacitance and the 0.15 fF wire load, as the retimer's and the kit
   cells' inner nodes do. The ceilings stay at 5 ps (3.5 ps at ff), and the
   budget is open in the pending list.

7.16 Last edge of the ff settling run
   The settling run at ff in CI locked at about -14 ps from 100 ns on, but
   its record stopped between an early pa and its pb. That pa paired with
   the previous cycle's pb, its cycle read -1231 ps, and the bench found the
   run never settled. A last pa more than a quarter of a reference period
   after the last pb is now dropped. Read again with this rule, the same
   waveform gives +3.18 ppm, no window miss and settling at 284 ns.

7.17 Settling run over its CPU budget, second round
   A profile of an 8 ns prefix of the tt alignment deck puts 72 % of the
   run's CPU in the model's evaluation, with the step pinned at its ceiling.
   Each attempt below ran that deck (32.5 ns) or its ff twin. Holding 5 ps
   with breakpoints for the first 12 ns and allowing 6, 7 or 8 ps after it,
   the step collapsed at 13.2, 12.6 and 14.1 ns, just after the release. At
   ff, ceilings of 4, 4.5 and 5 ps collapsed at 3.0, 0.8 and 1.1 ns, the
   middle one on the enable net, which is again a node driven through a
   resistor into gates. Clock edges from a digital oscillator set a
   breakpoint at every edge and took 15 % more steps and 31 % more Newton
   iterations at 5 ps. A sine squared up by a tanh before the clock buffer
   made the run about ten times slower. With the retimer's clock held still the
   run took 2.2 Newton iterations a step against 3.2 and a fifth less CPU,
   so the clock path costs that fifth, but the retimer must run. The kit's
   model compiled again from its Verilog-A at the highest optimization level
   took the same iterations and no less time. A current tolerance of 1 nA
   took 7 % fewer iterations and is kept, and the settling run's tolerances
   took 8 % less CPU in the ten-cycle run. The pump then lost 107 of its 464
   devices (4.25), and the bias run from zero now steps at 20 ps (10 ps at
   ff). The budget stays open in the pending list.

7.18 Settling run over its CPU budget, third round
   Runs of the tt and ff alignment decks of CI at commit a617ab0 held the
   step at its ceiling with breakpoints (5 ps at tt, 3.5 ps at ff, and 4 ps
   in the ten-cycle deck) through the release, up to 18 ns, and let it grow
   after it. Every run collapsed after the hold: at tt with 6, 7 and 8 ps at
   26.1, 18.2 and 18.1 ns, at ff with 4.5 and 5 ps at 18.4 and 18.1 ns, and
   the ten-cycle deck with 5 and 6 ps at 20.7 ns and earlier. The hold also
   cost steps, because the step restarts small after every breakpoint
   (1.1 ps on average over the 18 ns). Gear at ff with 4, 4.5 and 5 ps, and
   trap at 4 ps without a hold, collapsed within the first 3 ns. A single
   kit inverter driven at 3.9 GHz through 100 Ohm runs at 10 ps with 0.15 fF
   on its output and collapses at 15 ps and above, at the same time whatever
   the iteration limit (3 to 20). The same inverter with the gate-tunnelling
   current switched off (igcmod = 0 in a copy of the model card, never used
   in a bench) runs at 20 ps. Once a step fails, no smaller step succeeds.
   ngspice's transient loop, as read in its source, retries a failed step
   from the last Newton iterate of the failed one, and the kit's model has no
   voltage limiting, which is the likely cause (not traced in a run). The
   ceilings stay at 5 ps and 3.5 ps. The ff settling run, whose steps are the
   shortest, now stops at 720 ns after the close instead of 800 ns (it
   settled after 280 ns), and the bench runs its tuning points, divider fit,
   bias runs and cell currents side by side. A sine squared up by XSPICE's
   limit model before the clock buffer, so that the buffer's input stays
   flat between edges, made the tt alignment deck about fifty times slower.
   Decks that keep only the vectors their bench reads ran the tt alignment
   deck 5 % faster with the same waveform, and are kept. CI at commit
   6dee862 then took 6,765 s of wall time on 8 cores against 7,643 s, with
   the ff settling bench at 104 CPU minutes against 116. The CPU budget
   stays open in the pending list.

7.19 Settled on phase while the frequency still moved
   The settling run had a fixed length a corner, and its settled test read
   the phase error alone. At ss the run of 700 ns after the close passed
   that test with -6.4 ppm over the last 100 cycles, where 800 ns gave
   -2.3 ppm, so the length had to carry a margin for a drift that the test
   could not see. The run now pauses every 20 ns from 600 ns and stops once
   the phase has settled and the frequency error over the last 100 cycles
   and over their later 50 is within 2.5 ppm. In the ss run at commit
   49f1e16 the phase test alone passed at the first pause with -12.4 ppm,
   and the frequency test held the run until 800 ns (-2.24 ppm, no window
   miss, 7.6 %). The tt run stopped at 780 ns with -0.43 ppm, no window miss
   and 5.5 %. The slow tail at ss is likely the lower loop gain there
   (1.06 GHz/V and 77 uA against 1.22 GHz/V and 99 uA at tt), which was not
   checked in a run of its own.

7.20 Block bench time-out on a full machine
   A clean clone in CI at commit d474f59 failed after 117 minutes, because
   the osc bench at ff (5.4 CPU minutes on an idle machine) did not finish
   within its 10-minute time-out. The machine was oversubscribed, in part by
   the settling bench's side runs, up to four ngspice processes at once
   while signoff counted that bench as one core. Every bench's time-out is
   now at least three times its slowest corner's CPU minutes, each figure is
   written above its bench, and the settling bench runs at most two side
   runs at once. The ten-cycle and model benches already ran at most one and
   two. No CI run of a clean clone has been made with these settings.

7.21 Frequency wander in lock at ff
   The ff settling run with the stop rule of 7.19 (commit 44bd6ea) settled
   on phase at about 290 ns, but its frequency error over the later 50 of
   the last 100 cycles wandered between -2.0 and +6.7 ppm from 700 to
   940 ns, and over all 100 between -1.9 and +3.3 ppm. The run stopped at
   940 ns with +2.50 ppm, no window miss and 3.7 %, at 52.7 CPU minutes, and
   the fixed run of 720 ns had read -0.88 ppm from the same wander. The
   cause of the wander was not traced. The 2.5 ppm bound on the later half
   sits below it, so an ff run can reach the 1000 ns ceiling and fail while
   in lock. The bound is left as run, and a wider one for the later half
   has not been run. On the reworked pump cell (settling bench at ff,
   commit b60eb7c) the later half read +4.6 to +5.9 ppm from 700 to 760 ns,
   and the run stopped at 820 ns with +2.39 ppm over the last 100 cycles,
   no window miss and a model agreement of 3.9 %, in 60.2 CPU minutes on a
   machine shared with other runs.

8. Tracking input
=================

The tracking input was designed as far as the notes below and is not part of
the committed oscillator. Its attempts are kept here for the next design
round.

8.1 A tracking leg near threshold raises the gain
   A 2,750-fin leg on the ring's starved ground, with its gate at vdd/2 at
   mid-code, worked as a current source on vs. It raised Kvco/f from 27 to
   33 %/V to 30 to 39 %/V at tt and cut the drift from -40 to 105 C to
   -6.4 %, so the settling run's fitted oscillator moved by about a third.
   A 430-fin leg held in triode at 0.75 vdd at mid-code, with the fixed leg
   cut to 100 fins, gave back the gain (26.6 to 33.5 %/V) and the drift
   (-16.0 %) in the osc bench at tt.

8.2 The ring bounds the range above mid-code
   With vs tied to ground the ring runs only about 13 % faster than at
   mid-code at tt, and the leg that keeps the gain reaches 13.2 % below and
   3.6 % above mid-code, against the 25 % each way that the plan asks. A
   ring starved more at mid-code, or a second tracking element, is needed,
   and either moves the range and gain rows. Note also that 0.2 % a code,
   compounded over 128 codes, reaches only -22.5 % below mid-code, so the
   plan's step and range cannot both be met exactly.

8.3 Operating points with the tracking DAC
   The osc deck with the real clock loads at -40 C, and the DAC with the held
   ring as its load, did not reach an operating point. The osc bench then
   read the DAC's settled output from 150 ns runs with en low.

8.4 Leaky bypass switches at 105 C
   slvt switches across the DAC's 3 MOhm filter resistor leaked at 105 C and
   cut the RC at ss to 0.84 us. rvt switches gave 2.76 us (2.39 to 2.76 us
   over the corners in the DAC bench), but the bypass then settled in 108 ns
   at ss against 100 ns.

8.5 Stronger PMOS side alone
   With the PMOS devices of the ring two and three times wider and nothing
   else changed, the tracking range at tt became -16.8/+4.9 % and
   -19.4/+6.1 %, and Kvco/f rose to 43 and 51 %/V. With the starving on the
   NMOS side only, the legs on vs still set the top, so range and gain grow
   together. Scaling every leg by 0.5 on the old ring gave -23/+8 % at
   66 %/V, and by 0.3 it stopped the ring.

8.6 One tracking leg on a wider ring
   On a ring three times wider, an rvt leg gave a step that shrinks with the
   code (0.58 % at code 0, 0.08 % at 255), so the rise could not reach 25 %
   under the 0.2 % step. An sram leg gave a step that peaks near mid-code
   (0.33 to 0.5 %). Both legs on vtrk together give 0.14 to 0.2 % a code in
   runs with an ideal vtrk.

8.7 A ring starved to half the supply stops
   With the fixed leg under about 90 fins at tt, or with the ring 3.5 times
   wider at ff and -40 C, vs settled near vdd/2 at code 0 and the ring
   stopped. Starving on the NMOS side alone therefore bounds the fall below
   mid-code at 13 to 17 %.

8.8 Bands 50 to 55 stop on the starved ring
   The fourth round (the ring three times wider, two tracking legs, the bank
   scaled by 1.22, on a branch of its own) reached -14.6/+25.4 % at tt, -13.0/
   +24.4 % at ss and -16.6/+25.1 % at ff in the osc bench, and cut the drift
   at band 32 to -2.3, +0.9 and -6.3 %. The ring then stopped in bands 50 to
   55 at vctrl 0.26 V (4, 13 and 18 failed runs at tt, ss and ff), with n1
   held at vs near 0.31 V, and the tracking step read 0.348 % at tt. The
   bank was scaled rather than refitted, so band steps ran 0.46 to 4.8 % and
   one step at ff was negative. A PMOS header, so that both sides are
   starved and the swing is not pushed against vs, is the next round.

8.9 Tracking DAC's filter with the lighter legs
   With the fourth round's legs as load, the 3 MOhm, 0.45 pF filter fell to
   an RC of 1.91 us at tt. At 5 MOhm the operating point failed at one code.
   4 MOhm with 0.15 pF and a 210-fin MOS capacitor settles in bypass in 59 to
   61 ns and gives an RC of 1.92 to 2.31 us over the corners, at the cost of
   a filtered offset of up to 13.5 mV (about ten codes) at ss.

8.10 Step against range
   Every step of at most 0.2 % of the local frequency limits the fall over
   the 128 codes below mid-code to 1 - 0.998^128 = 22.6 %, so a fall of 25 %
   and a 0.2 % step cannot both be met with eight bits. The rise over the
   127 codes above can reach 28.9 %.

8.11 PMOS header on vtrk
   The PMOS sources of the three stages were moved onto a header node with
   its own 2 pF, fed by a fixed 100-fin pmos_rvt leg with its gate at vss and
   a 400-fin pmos_slvt leg with its gate on vtrk. The ring's PMOS devices
   were doubled to 520 fins, so that the header sets the rise. The frequency
   falls as vtrk rises, so the DAC would run from 0.55 V at code 0 to 0 V at
   code 255. Quick deck, band 32, tt, ideal vtrk swept in 25 mV steps and
   read at codes by log interpolation, on the oscillator of commit 52a3ebb
   with these changes: the range met -40.5 % below mid-code but reached only
   +13.1 % above, the step ran from 0.042 to 0.58 % a code, and Kvco/f fell
   from 31.7 %/V at code 255 to 21.6 %/V at mid-code and 6.2 %/V at code 0.
   Other windows (0 to 0.45 V, 0.1 to 0.45 V), and a ring with PMOS devices
   three times as wide on a 100-fin pmos_sram fixed leg and a 300-fin
   tracking leg, gave steps of 0.034 to 0.50 % and Kvco/f down to 4.5 %/V.

   The gain is the bound. With the tracking current added beside the vctrl
   legs, or set on the other side of the ring, the vctrl legs' share of the
   delay falls as the tracking speeds the ring up or slows it down, so
   Kvco/f changes at least in proportion to the frequency over the code.
   The least step of 0.15 % spans 1.0015^255 = 1.47 times over the 255
   steps, and the range about mid-code (-20.4 %, +24.1 %) spans 1.56 times,
   while Kvco/f may vary only 35/25 = 1.4 times. A tracking input that adds
   or removes current cannot meet both. The next round should scale the
   ring's current as a whole (a tracking input that multiplies the vctrl
   current) or its swing, so that Kvco/f does not depend on the code.

8.12 Tracking device under the whole footer
   A tracking device in series under the fixed and vctrl legs, on a node of
   its own with 2 pF, was to act as a degeneration resistor that scales the
   footer current without changing Kvco/f, as it would for legs whose
   current is linear in their overdrive. Quick deck, band 32, tt, ideal
   vtrk, on the oscillator of commit 52a3ebb with a 1,600-fin nmos_slvt
   device on vtrk: from 0.7 V down to 0.3 V the frequency fell from 2.702 to
   2.504 GHz with Kvco/f at 31.2 to 27.6 %/V, and below 0.28 V the device
   left triode and took over the current, so Kvco/f fell to 12.6 %/V at
   0.25 V and 0.5 %/V at 0.2 V (2.129 and 1.051 GHz). Inside the gain window
   the input spans 1.08 times against the 1.56 needed. Doubling the vctrl
   legs and halving the fixed leg raised Kvco/f to 82 to 92 %/V from 0.275
   to 0.7 V. The device acts as a resistor only while its drop is small
   beside the legs' own overdrive, and with vctrl in a 0.2 to 0.5 V window
   that leaves too little headroom for a wide span. 400 and 800 fins (slvt)
   and 1,600 fins (rvt) gave 1.05 times or less inside the gain window. The
   next round should change the ring's swing or load rather than its
   current.

8.13 Ring swing set by a follower
   The frequency of a ring starved on its NMOS side goes as the footer
   current over the swing, so a tracking input that sets the swing would
   scale the frequency and keep Kvco/f. The PMOS sources of the three stages
   were moved onto a rail held by an NMOS follower (nmos_slvt, drain at vdd,
   gate on vtrk) with 2 pF. Quick deck, band 32, vctrl 0.35 V, tt, ideal
   vtrk, on the oscillator of commit 52a3ebb with these changes. With a
   3,000-fin follower and the ring's PMOS devices doubled, the rail sat at
   0.489, 0.408 and 0.369 V for vtrk at 0.7, 0.6 and 0.55 V, and the
   frequency fell with the swing (2.203, 1.576 and 1.268 GHz) instead of
   rising, with Kvco/f at 27.9, 22.6 and 19.7 %/V. A 1,200-fin follower on
   the ring as built gave 1.541 GHz at 0.7 V and no oscillation read at
   0.55 V and below. The follower loses a threshold from a gate that cannot
   rise above vdd, so the swing is at most about 0.45 V, where the ring's
   own overdrive rather than the footer current sets the delay, and the
   clock buffer would need a level restorer besides. A supply of 0.7 V
   leaves no room for this. The next round should keep the full swing and
   make the tracking current follow vctrl, for example a scaled copy of the
   whole footer (fixed and vctrl legs) switched in through a device on vtrk.

8.14 Switched copies of the whole footer
   A tracking current that is a scaled copy of the whole footer (fixed leg
   and both vctrl legs) follows vctrl as the footer does, so on a ring whose
   frequency goes as the footer current it scales the frequency and keeps
   Kvco/f. Four copies, each under a 1,000-fin switch on vtrk of its own
   threshold flavour (slvt, lvt, rvt, sram, 0.5 pF on each copy's node),
   turn on one after another, so that the frequency rises smoothly with
   vtrk. Each copy's fixed leg is 0.65 of its share, because a copy that is
   only partly on carries current that does not follow vctrl. The ring's
   devices were 6.5 times as wide (1,690 fins), so that the footer sets the
   delay, with a footer of 320 (rvt, fixed), 44 (slvt) and 72 (sram) fins
   and copies of 0.6, 0.5, 0.75 and 1.5 times it. The band bank was left as
   built.

   Quick deck, band 32, vctrl 0.35 V, ideal vtrk from 0.26 vdd at code 0 to
   0.70 vdd at code 255, read at codes by log interpolation over a 21-point
   sweep, on the oscillator of commit 52a3ebb with these changes. The table
   below gives the figures at each corner at its own temperature, and the
   drift at mid-code from -40 to 105 C.

   ====== =========== =========== ============ ================= ========
   Corner Range below Range above Step, %      Kvco/f, %/V,      Drift
          mid-code    mid-code    per code     codes 0/128/255
   ====== =========== =========== ============ ================= ========
   tt     -26.6 %     +24.9 %     0.127-0.306  29.6/28.3/26.1    -1.8 %
   ss     -26.4 %     +24.8 %     0.139-0.284  33.8/34.4/32.3    +4.8 %
   ff     -26.3 %     +23.7 %     0.089-0.329  26.0/23.6/20.2    -7.9 %
   ====== =========== =========== ============ ================= ========

   The footer now sets the drift as well, so the range needed falls to the
   drift plus 3 %, which every corner meets. The least step misses at every
   corner, at the ends of the code where a copy's switch is only starting
   to conduct, and Kvco/f misses at ff. The wide ring is what fails the
   round. At mid-code and tt the bank spans only 3.08:1 (band 63 at 0.44 V,
   14.73 GHz, over band 0 at 0.26 V, 4.79 GHz) against 5.21:1 for the ring
   as built, and band 63 at ss over band 0 at ff reads 1.24 against the
   1.63 that the range rows need. Estimated from the two spans, the ring's
   own capacitance is about 1.4 times the top band load, so a bank refitted
   to it would need about twice today's current at the top band. The ring
   draws 8.3 to 9.0 mW at tt and mid-code in bands 0 and 63. The next round should find the
   narrowest ring on which the copies still keep Kvco/f, and refit the bank
   on it, with the switches on vtrk sized so that the first and last codes
   still move the frequency by 0.15 %.

8.15 Switched footer copies on a ring three times as wide
   The copies of 8.14 were moved to a ring three times as wide as built
   (780 fins), with a footer of 132 (rvt, fixed), 20 (slvt) and 33 (sram)
   fins. Under 700-fin switches on vtrk (slvt, lvt, rvt, sram) the copies
   are 0.65, 0.5, 1.35 and 3.5 times the footer, and their fixed legs 0.6,
   0.6, 0.5 and 0.4 of their share, lowest in the copies that turn on last,
   which held Kvco/f level over the code at band 32. The frequency rises
   with vtrk, from 0.27 vdd at code 0 to 0.67 vdd at code 255. The band bank
   was left as built. Nine earlier settings of the same circuit were tried
   at band 32, and this one came closest.

   Quick deck, vctrl 0.35 V, ideal vtrk over a 21-point sweep from 0.22 to
   0.74 vdd read at codes by log interpolation, each corner at its own
   temperature and supply, on the oscillator of commit 52a3ebb with these
   changes. The table below gives the range and step, Kvco/f at codes 0,
   128 and 255, and the drift at mid-code from -40 to 105 C. No run failed
   to oscillate.

   ====== ==== =========== =========== ============ ================= ========
   Corner Band Range below Range above Step, %      Kvco/f, %/V,      Drift
               mid-code    mid-code    per code     codes 0/128/255
   ====== ==== =========== =========== ============ ================= ========
   tt     0    -24.5 %     +25.4 %     0.149-0.296  29.2/30.1/27.0    -1.6 %
   tt     32   -24.8 %     +26.4 %     0.152-0.299  29.3/30.7/28.1    -1.6 %
   tt     63   -21.5 %     +20.1 %     0.121-0.259  25.5/25.1/21.0    -6.7 %
   ss     0    -21.3 %     +22.0 %     0.135-0.242  29.9/31.9/29.4    +0.3 %
   ss     32   -22.1 %     +23.7 %     0.147-0.249  30.7/33.6/31.8    +0.9 %
   ss     63   -18.9 %     +17.9 %     0.107-0.214  26.5/27.0/23.5    -4.7 %
   ff     0    -26.8 %     +28.6 %     0.136-0.339  28.2/28.4/24.9    -3.9 %
   ff     32   -26.5 %     +28.4 %     0.134-0.335  27.7/28.1/24.8    -4.8 %
   ff     63   -22.9 %     +21.4 %     0.114-0.282  24.2/22.8/18.3    -8.8 %
   ====== ==== =========== =========== ============ ================= ========

   The drift falls to -8.8 to +0.9 %, so the range needed (drift plus 3 %)
   is met everywhere, and only band 32 at tt meets the step. The step
   misses by up to 0.043 % at the ends of the code and where one copy's
   switch is fully on before the next conducts. At band 63 the ring is no
   longer starved deeply enough for the frequency to follow the footer
   current, so the copies add less than their share and Kvco/f falls to
   18.3 %/V at ff. With the bank as built, band 63 at ss and 0.44 V over
   band 0 at ff and 0.26 V reads 6.075/3.785 = 1.61 at mid-code against the
   1.63 that the range rows need, so the bank would have to be refitted as
   well. The ring draws 3.7 to 3.9 mW at tt and mid-code in every band,
   against the budget of about 3 mW, and up to 5.6 mW at code 255.

   Four switched copies leave steps that ripple by about two to one, which
   fills the allowed 0.15 to 0.4 % with no margin for the corners. The next
   round should split the copies further (more switches, or switches of two
   lengths per flavour) and size the ring for band 63 at ff, where starving
   is lightest, before the bank is refitted on it. The osc bench was not run
   on this ring.

   The same quick deck ran 108 points at -40 and 105 C at each corner's
   models and supply (bands 0, 32 and 63, codes 0, 128 and 255, vctrl 0.26
   and 0.44 V). 106 oscillated at 4 ps steps. The other two (ss, -40 C,
   band 0, codes 0 and 128) stopped on a collapsed step in the first 35 ps
   and ran at 2 ps steps, at 0.942 and 1.353 GHz. In the first of them osc
   swung only from 0.26 to 0.66 V, so at ss and -40 C the ring sits near
   the starving at which 8.7 saw a ring stop.

8.16 Lock lost in the temperature sweep without tracking
   With the tracking code held at mid-scale, the model's sweep from -40 to
   105 C and back (doc/model.rst, Section 6.1) gave drift_phase_ui of
   1.125e5, 1.435e5 and 1.948e5 UI at tt, ss and ff against 0.25 UI, worst
   at N = 15.6 everywhere, in the model bench's runs at commit d62a58a on
   the schematics. The sweep's band drifts by 13.6 to 15.7 % at 0.35 V,
   while its whole range from ground to the supply is 12 to 13 % of its
   frequency, and the loop locks at -40 C with 5 to 8 % left above. vctrl
   reaches the supply between -8 and 13 C on the way up, and the detectors
   slip 7,208, 9,197 and 12,490 reference cycles in the worse sweep before
   the loop takes hold again on the way down. Still open: the tracking
   input of 8.1 to 8.15 must take up the drift, and the sweep is to be run
   again with its measured step.
