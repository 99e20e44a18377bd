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
