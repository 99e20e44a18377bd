=================
ORPAL loop logic
=================

1. Design
=========

The loop logic dithers the divider and sets the charge-pump cells each
reference cycle. A 20-bit accumulator with its LSB held high gives the carry
to the divider (M = nint + carry). Its residue, with the gain LUT's first
difference added, drives a first-order Sigma-Delta that sets the count m of
late-path cells, 4 to 12. Data-weighted averaging (DWA) rotates the m cells
over the 16, and a 28-bit LFSR swaps the two paths, with every select
inverted while the swap is high. The design follows Meninger and Perrott,
"A Fractional-N Frequency Synthesizer Architecture Utilizing a Mismatch
Compensated PFD/DAC Structure", Sections II, II-A and II-B.

The logic is synthesisable SystemVerilog in rtl/, one module a file. Every
register acts on the rising edge of clk, which is the inverted reference, so
all outputs change just after the reference's falling edge, 2 ns away from the
PFDs and the divider's terminal count. Reset (rst_n low) is asynchronous and
clears every register to the value in Section 4.

The modules are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 24 46 12

   * - Module
     - File
     - Function
     - Flops
   * - accumulator
     - rtl/accumulator.sv
     - residue += frac | 1 modulo 2^20, carry out
     - 21
   * - gain_lut
     - rtl/gain_lut.sv
     - 64 x 4-bit table per nint (9 to 15), first difference
     - 4
   * - dac_modulator
     - rtl/dac_modulator.sv
     - first-order Sigma-Delta, m = 4 + q, 4 <= m <= 12
     - 23
   * - dwa
     - rtl/dwa.sv
     - rotating window of m cells, swap inversion, output registers
     - 25
   * - lfsr
     - rtl/lfsr.sv
     - x^28 + x^25 + 1, never all zero
     - 28
   * - loop_logic
     - rtl/loop_logic.sv
     - the modules above and the nint register
     - 4
   * - orpal_loop_cosim
     - rtl/orpal_loop_cosim.sv
     - one input and one output vector for d_cosim
     - 0

2. Latency
==========

The divider samples the carry and loads M at its terminal count. The carry
registered at falling edge k is therefore taken near rising edge k+1 and sets
the divider cycle that ends at rising edge k+2. With the residue eps = r/2^20
registered together with that carry, the divider edge at rising edge k+2 leads
its ideal time by eps*Tvco (up to a constant), and the charge balances at
m = 4 + 8*eps. The code made from the residue of falling edge k must therefore
be applied at rising edge k+2. The sequence of one code is shown below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Edge
     - Event
   * - falling edge k
     - The accumulator registers residue r_k and carry c_k.
   * - rising edge k+1
     - The divider takes c_k at its terminal count and loads M = nint_q + c_k.
   * - falling edge k+1
     - The gain LUT, the modulator and the DWA turn r_k into m and load the
       selects, swap and mcode registers.
   * - rising edge k+2
     - The divider edge ends the cycle of M, leading by r_k*Tvco/2^20, and the
       PFDs fire with the selects made from r_k.

There is exactly one register stage from the residue to the selects. A code
one cycle early or late misses the edge lead by 8*frac steps, which the latency
test detects.

3. Modules
==========

3.1 Accumulator
---------------

The word added each cycle is frac with its LSB forced high, so every word has
the full period of 2^20 cycles. From a zero residue, the first n cycles give
exactly floor(n*(frac | 1)/2^20) carries.

3.2 Gain LUT
------------

The cells sink 1 - m/16 of Icp from the early edge to the reference and source
m/16 from the reference to the late edge. The charge of this current is zero in
lock, but its first moment about the reference edge is
(3/8 + eps(1-eps)/2)*Icp*Tvco^2, the gain error of horizontal slicing. A moment
acts on the loop as the first difference of a charge, so the modulator input is
eps + D[eps(1-eps)]/(2*N), with N held at a static Nnom = nint + 1/2 for each
integer word. python/orpal/gen_gain_lut.py holds the full derivation and writes
rtl/gain_lut_table.svh, which must not be edited by hand (make gain-lut
regenerates it). The table's figures are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Address
     - residue[19:14], entry a taken at eps = (a + 1/2)/64
   * - Entry
     - round(2^10*eps(1-eps)/(2*(nint + 1/2))), LSB 2^-10 Tvco
   * - Largest entry
     - 13 for nint = 9, 8 for nint = 15
   * - Output step
     - entry(r_k) - entry(r_k-1), 5-bit signed, zero with lut_en low or nint
       outside 9 to 15

3.3 Sigma-Delta modulator
-------------------------

The modulator works in units of 2^-20 Tvco, so one code step (Tvco/8) is 2^17.
Each cycle, sum = state + residue + step*2^10, q = floor(sum/2^17) clipped to
0 to 8, and the new state is sum - q*2^17. The cell count is m = 4 + q with
cancel_en high and 8 with it low. The clipped part can only come from the LUT
correction, which is a first difference, so it is paid back on later cycles and
the 23-bit signed state never overflows.

3.4 DWA and swap
----------------

The selected cells are pointer to pointer + m - 1, modulo 16, and the pointer
then moves on by m. A constant code therefore uses every cell exactly m times
in 16 cycles. With dwa_en low the window starts at cell 0 (thermometer code).
The selects, swap and mcode are registered together, and the registered
selects are inverted while swap is high, so that m cells stay on the late path
when the muxes exchange the phases.

3.5 LFSR
--------

The LFSR is a Fibonacci register whose new LSB is state[27] XOR state[24], and
its output is state[27]. The seed is 28'h9E3779B. The all-zero state, which
only an upset can reach, reloads the seed. swap = swap_en AND state[27].

4. Registers
============

The registers and their reset values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 22 12 44

   * - Register
     - Module
     - Bits
     - Reset value
   * - residue
     - accumulator
     - 20
     - 0
   * - carry
     - accumulator
     - 1
     - 0
   * - previous
     - gain_lut
     - 4
     - 0
   * - state
     - dac_modulator
     - 23
     - 0
   * - sel
     - dwa
     - 16
     - 16'h00FF (8 cells on the late path)
   * - swap
     - dwa
     - 1
     - 0
   * - mcode
     - dwa
     - 4
     - 8
   * - pointer
     - dwa
     - 4
     - 8
   * - state
     - lfsr
     - 28
     - 28'h9E3779B
   * - nint_q
     - loop_logic
     - 4
     - 0

5. Co-simulation wrapper
========================

orpal_loop_cosim has one input vector din[29:0] and one output vector
dout[25:0], because vlnggen reorders scalar ports. Its clock is the inverse of
din[0]. The input bits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Bits
     - Signal
     - Meaning
   * - din[0]
     - ref
     - 250 MHz reference, the logic acts on its falling edge
   * - din[1]
     - rst_n
     - low holds every register in reset
   * - din[2]
     - cancel_en
     - m = 4 + q when high, m = 8 when low
   * - din[3]
     - swap_en
     - swap follows the LFSR when high, held low otherwise
   * - din[4]
     - lut_en
     - gain LUT correction added when high
   * - din[5]
     - dwa_en
     - DWA when high, the m lowest cells when low
   * - din[9:6]
     - nint
     - integer word, 9 to 15
   * - din[29:10]
     - frac
     - fractional word, LSB forced high inside

The output bits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Bits
     - Signal
     - Meaning
   * - dout[15:0]
     - sel
     - 1 puts the cell on the late path b, exactly m ones, all inverted while
       swap is high
   * - dout[16]
     - carry
     - accumulator carry to the divider
   * - dout[17]
     - swap
     - path swap to the muxes
   * - dout[21:18]
     - mcode
     - m, 4 to 12, for observation
   * - dout[25:22]
     - nint_q
     - registered integer word to the divider

6. Use in an ngspice deck
=========================

make cosim builds build/cosim/orpal_loop_cosim.so with ngspice's vlnggen
script. A deck loads it with the d_cosim code model, and signoff replaces
$ROOT with the project's root. In both node lists a vector runs from its most
significant bit down, so the first input node is din[29] (frac[19]) and the
last is din[0] (ref), and the first output node is dout[25] (nint_q[3]). Every
XSPICE element carries an explicit delay, because the default is 1 ns. The
lines below follow tests/cases/cosim_smoke.sp, except that the constant bits
are tied by d_pullup and d_pulldown in place of sources and bridges.

.. code-block:: none

   .model logic_in    adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
   .model logic_out   dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
   .model orpal_logic d_cosim(simulation="$ROOT/build/cosim/orpal_loop_cosim.so" delay=10p)
   .model tie_high    d_pullup
   .model tie_low     d_pulldown

   Aclock [ref rstn] [d_ref d_rstn] logic_in
   Ahigh  d_one  tie_high
   Alow   d_zero tie_low

   * frac = 0x99999 (0.6), nint = 15, dwa, lut and cancel on, swap off
   Alogic [d_one d_zero d_zero d_one d_one d_zero d_zero d_one d_one d_zero
   +       d_zero d_one d_one d_zero d_zero d_one d_one d_zero d_zero d_one
   +       d_one d_one d_one d_one
   +       d_one d_one d_zero d_one d_rstn d_ref]
   +      [d_nintq3 d_nintq2 d_nintq1 d_nintq0 d_mcode3 d_mcode2 d_mcode1 d_mcode0
   +       d_swap d_carry d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8
   +       d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] orpal_logic

   Aout   [d_nintq3 d_nintq2 d_nintq1 d_nintq0 d_swap d_carry
   +       d_sel15 d_sel14 d_sel13 d_sel12 d_sel11 d_sel10 d_sel9 d_sel8
   +       d_sel7 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0]
   +      [lnint3 lnint2 lnint1 lnint0 lswap lcarry
   +       lsel15 lsel14 lsel13 lsel12 lsel11 lsel10 lsel9 lsel8
   +       lsel7 lsel6 lsel5 lsel4 lsel3 lsel2 lsel1 lsel0] logic_out

   * One kit buffer per output into the analog netlist (VSS VDD A Y)
   Xbcarry 0 vdd lcarry carry BUFx2_ASAP7_75t_R

Note that nint is a function name in ngspice's parameter expressions, so a
deck that sets the integer word by .param must give it another name (the
smoke deck uses intword). The smoke run prints nint_q = 12 for nint = 12, which
holds only when both node lists are in MSB-first order, and carry_delay_ps, the
time from the reference's falling edge to the carry edge (26 ps with the delays
above).

7. Build and verification
=========================

The make targets of rtl/rtl.mk are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Target
     - Action
   * - cosim
     - build/cosim/orpal_loop_cosim.so through vlnggen (Verilator)
   * - cosim-smoke
     - runs tests/cases/cosim_smoke.sp on the library
   * - gain-lut
     - rewrites rtl/gain_lut_table.svh from its generator
   * - logic-lint
     - Verilator lint with every warning on
   * - logic-test
     - the tests of tests/test_logic.py

tests/test_logic.py runs the testbenches of tests/cases/logic_tb.sv in Icarus
and holds their traces to the checks of python/orpal/logic_checks.py. Each
test also gives a garbled, cut or missing trace, or a trace with a slip a
designer could make, which must fail. The tests are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Known answer
   * - accumulator carry count
     - 1638, 0 and 4095 carries in 4096 cycles for frac = 0x66666, 0 and
       0xFFFFF, and the residue after every cycle
   * - code latency
     - every code within 1.25 steps of 4 + 8 times the divider edge's lead
       (LUT off and on, nint 9, 12 and 15), and a failure for a code one cycle
       early or late, inverted or at twice the gain
   * - cancellation off
     - m = 8 on every cycle
   * - modulator mean
     - mean code 4 + 8*eps within 1/1024 for a constant input, with and without
       a LUT correction of either sign
   * - DWA balance
     - every cell used m times in any 16 cycles, m = 4, 5, 7, 8, 11 and 12,
       and the thermometer code with DWA off
   * - swap inversion
     - selects inverted on every swap row, swap high in 0.4 to 0.6 of the rows
   * - gain LUT
     - committed table equal to the generator's, hand-worked entries, RTL steps
       equal to the table's first difference, and a correction whose sign and
       scale cut the phase pattern of the cell currents by more than ten times
       for N = 12.01 and 9.02
   * - LFSR
     - x^28 + x^25 + 1 on every step, never zero, output mean 0.5 +- 0.03 over
       8192 cycles, seed reloaded from the all-zero state
   * - co-simulation
     - the smoke deck in ngspice, and a failure with the input nodes in
       LSB-first order
