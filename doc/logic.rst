=================
ORPAL loop logic
=================

1. Design
=========

The loop logic dithers the divider and sets the charge-pump cells each
reference cycle, and it runs the synthesizer from reset to lock and keeps it
there. A 20-bit accumulator with its LSB held high gives the carry to the
divider (M = nint + carry). Its residue, with the gain LUT's first
difference added, drives a first-order Sigma-Delta that sets the count m of
late-path cells, 4 to 12. Data-weighted averaging (DWA) rotates the m cells
over the 16, and a 28-bit LFSR swaps the two paths, with every select
inverted while the swap is high. The design follows Meninger and Perrott,
"A Fractional-N Frequency Synthesizer Architecture Utilizing a Mismatch
Compensated PFD/DAC Structure", Sections II, II-A and II-B.

Around this loop core, a sequencer takes the synthesizer through bias,
oscillator start, preset of the loop filter, band search, closing of the loop
and lock, then trims the spine duty and keeps the loop in run. A register
block holds the controls and the divider word, and the word takes effect only
through its shadow copy.

The logic is synthesisable SystemVerilog in rtl/, one module a file, with
orpal_logic as its top. Almost every register acts on the falling edge of the
reference, so that all outputs change 2 ns away from the PFDs and the
divider's terminal count. The lock window and the PFD outputs are sampled on
the rising edge, and the VCO-cycle counter of the band search and the
divider's release flop run on the VCO clock. Reset (rst_n low) is
asynchronous and clears every register of every module to the value given in
Section 10.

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
   * - regs
     - rtl/regs.sv
     - register port, staging and shadow word, search word, status
     - 113
   * - sequencer
     - rtl/sequencer.sv
     - states, cycle counts, lock, failure and module enables
     - 46
   * - band_search
     - rtl/band_search.sv
     - binary band search, band steps before lock
     - 52
   * - vco_counter
     - rtl/vco_counter.sv
     - VCO cycles in a gate, Gray handover to the reference
     - 42
   * - loop_release
     - rtl/loop_release.sv
     - divider and PFD release when the loop closes
     - 4
   * - lock_detect
     - rtl/lock_detect.sv
     - lock window, loss of lock, false-lock signature
     - 36
   * - track
     - rtl/track.sv
     - tracking DAC code from the vctrl monitor
     - 24
   * - word_ramp
     - rtl/word_ramp.sv
     - ramp of the divider word, swap hold
     - 25
   * - duty_trim
     - rtl/duty_trim.sv
     - successive approximation and tracking of the duty trim
     - 21
   * - orpal_logic
     - rtl/orpal_logic.sv
     - the top, vctrl monitor samples, preset gate
     - 2
   * - orpal_loop_cosim
     - rtl/orpal_loop_cosim.sv
     - loop_logic in one input and one output vector for d_cosim
     - 0
   * - orpal_logic_cosim
     - rtl/orpal_logic_cosim.sv
     - orpal_logic in vectors of at most 32 bits for d_cosim
     - 0

2. Ports
========

The ports of orpal_logic are listed below. The reference port is declared as
the escaped identifier ``\ref``, because ref is a keyword of SystemVerilog.
Its name in the netlist and to VPI is ref, so a cocotb bench reaches it as
``dut.ref``.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 62

   * - Port
     - Dir
     - Width
     - Meaning
   * - ref
     - in
     - 1
     - 250 MHz reference
   * - ck_vco
     - in
     - 1
     - VCO clock (ck_div)
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - reg_we
     - in
     - 1
     - register write strobe, taken on the falling reference edge
   * - reg_addr
     - in
     - 4
     - register address
   * - reg_wdata
     - in
     - 16
     - write data
   * - reg_rdata
     - out
     - 16
     - read data of reg_addr, combinational from the registers
   * - pa, pb
     - in
     - 1 each
     - retimer outputs, sampled on the rising reference edge
   * - up_a, dn_a, up_b, dn_b
     - in
     - 1 each
     - PFD outputs of the path fed by pa (a) and by pb (b), sampled on the
       rising reference edge
   * - mon_hi, mon_lo
     - in
     - 1 each
     - vctrl above 0.45 V, vctrl below 0.25 V, sampled on the falling edge
   * - duty_hi
     - in
     - 1
     - spine duty above 50 %, two-flop synchronized
   * - bias_en
     - out
     - 1
     - bias generator enable
   * - osc_en
     - out
     - 1
     - oscillator enable
   * - preset
     - out
     - 1
     - loop-filter preset to vmid (0.35 V)
   * - cp_en
     - out
     - 1
     - charge-pump cells enabled, high while the PFDs are released
   * - band
     - out
     - 6
     - oscillator band, frequency rising with the code
   * - trk
     - out
     - 8
     - tracking DAC code, frequency rising with the code, mid-scale 128
   * - trk_fast
     - out
     - 1
     - bypass of the tracking DAC's RC, high in PRESET and SEARCH
   * - div_rst_n
     - out
     - 1
     - release of the divider, delay cell and retimers, from one flop on
       the VCO clock
   * - pfd_rst_n
     - out
     - 1
     - release of both PFDs, from one flop on the falling reference edge
   * - nint_q
     - out
     - 4
     - divider integer word
   * - carry
     - out
     - 1
     - divider carry
   * - sel
     - out
     - 16
     - cell selects, 1 puts the cell on the late path b
   * - swap
     - out
     - 1
     - path swap to the muxes
   * - trim
     - out
     - 7
     - duty trim code, duty rising with the code
   * - trim_half
     - out
     - 1
     - half a trim step added in the corrector, during the last decision
       of the trim search only
   * - lock
     - out
     - 1
     - lock status
   * - cal_fail
     - out
     - 1
     - calibration failure status

3. Registers
============

The registers are 16 bits wide and are written on the falling reference edge
while reg_we is high. Reads of the addresses not listed return 0. The
register map is given below.

.. list-table::
   :header-rows: 1
   :widths: 8 14 36 8 34

   * - Addr
     - Name
     - Bits
     - Access
     - Reset
   * - 0
     - CTRL
     - 9:0, see the next table
     - rw
     - 0x033F
   * - 1
     - NINT
     - 3:0 staged nint
     - rw
     - 15
   * - 2
     - FRAC_LO
     - 15:0 staged frac[15:0]
     - rw
     - 0x999A
   * - 3
     - FRAC_HI
     - 3:0 staged frac[19:16]
     - rw
     - 0x9
   * - 4
     - APPLY
     - a write of any value copies the staging word into the shadow word
     - w
     - reads 0
   * - 5
     - BAND_OVR
     - 5:0 band override
     - rw
     - 32
   * - 6
     - TRIM_OVR
     - 6:0 trim override
     - rw
     - 64
   * - 8
     - STATUS
     - 3:0 state, 4 lock, 5 loss, 6 cal_fail, 7 trk_end, 8 false_lock_seen
     - r
     - 0
   * - 9
     - BAND_TRIM
     - 5:0 band, 14:8 trim
     - r
     - 0x4020
   * - 10
     - TRACK
     - 7:0 trk
     - r
     - 128
   * - 11
     - COUNTS
     - 7:0 losses of lock, 15:8 band steps, both saturating at 255
     - r
     - 0
   * - 12
     - SEARCH
     - 9:0 VCO cycles counted in the last search step
     - r
     - 0

The shadow word resets to the staging word's reset value, N = 15.6 (nint 15,
frac 0x9999A), so the loop starts and locks from reset with no write. The
fields of CTRL are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 16 76

   * - Bit
     - Field
     - Function when set
   * - 0
     - enable
     - runs the sequence, and low holds it in RESET
   * - 1
     - cancel_en
     - m = 4 + q, and m = 8 when clear
   * - 2
     - lut_en
     - gain LUT correction
   * - 3
     - dwa_en
     - DWA rotation, and the m lowest cells when clear
   * - 4
     - swap_en
     - path swap from the LFSR while lock is high (Section 6.5)
   * - 5
     - relock_en
     - a loss of lock in RUN or TRIM returns to LOCK
   * - 6
     - band_ovr_en
     - band = BAND_OVR, no search and no band steps
   * - 7
     - trim_ovr_en
     - trim = TRIM_OVR, no trim search and no trim tracking
   * - 8
     - track_en
     - tracking code stepped in LOCK and RUN
   * - 9
     - trim_en
     - trim search in TRIM and trim tracking in RUN

The status fields behave as follows. loss is set at every loss of lock and
cleared by a write to APPLY. false_lock_seen is set when the false-lock
signature has been seen for 8 cycles and is cleared only by reset. trk_end
is high while trk is 0 or 255. Both counts are cleared only by reset, and the
count of band steps holds the steps taken before lock (Section 6.2).

4. Sequence
===========

4.1 States
----------

The sequencer moves through the states below on the falling reference edge.
The cycle counts are reference cycles (4 ns) and are localparams of
rtl/sequencer.sv, rtl/band_search.sv, rtl/lock_detect.sv, rtl/track.sv and
rtl/duty_trim.sv. The measured count is the time spent in the state in the
testbench tb_sequence, with the reference inside the window from the first
edge after the release.

.. list-table::
   :header-rows: 1
   :widths: 6 10 46 14 24

   * - Code
     - State
     - Outputs and action
     - Cycles
     - Leaves for
   * - 0
     - RESET
     - everything off, divider and PFDs in reset
     - while enable is low
     - BIAS
   * - 1
     - BIAS
     - bias_en
     - 8
     - OSC_ON
   * - 2
     - OSC_ON
     - bias_en, osc_en
     - 8
     - PRESET
   * - 3
     - PRESET
     - preset, trk = 128, trk_fast
     - 50
     - SEARCH, or FAIL for nint < 9
   * - 4
     - SEARCH
     - preset, trk = 128, trk_fast, six search steps (Section 6.1)
     - 164
     - CLOSE
   * - 5
     - CLOSE
     - loop open for 2 cycles, then the release (Section 5.1)
     - 4
     - LOCK
   * - 6
     - LOCK
     - loop closed, band steps, tracking, lock count
     - 65 or more
     - TRIM after the first lock of a calibration, else RUN
   * - 7
     - TRIM
     - lock high, trim search
     - 226
     - RUN
   * - 8
     - RUN
     - lock high, tracking, trim tracking, swap
     - -
     - LOCK on a loss with relock_en
   * - 9
     - FAIL
     - cal_fail, bias and oscillator on, loop open, preset off
     - -
     - PRESET on APPLY

In CLOSE, preset stays high until the release, except in a rerun after a false
lock. When the sequencer leaves CLOSE, LOCK, TRIM or RUN for an open state,
the PFDs and cells return to reset one cycle later, through the release flops
of Section 5.1. preset is the sequencer's preset request gated by cp_en, so
after a restart from a closed loop it is high for the last 49 cycles of PRESET
and never drives against the pump. From reset with the reset word, lock is
declared 300 cycles (1.2 µs) after reset is released, plus the time the loop
takes to bring the reference into the window.

4.2 Events in every state
-------------------------

The rules below override the table of Section 4.1, in the order given, so
the last rule that applies wins.

.. list-table::
   :header-rows: 1
   :widths: 38 62

   * - Event
     - Action
   * - false-lock signature for 8 cycles in LOCK, TRIM or RUN
     - CLOSE, rerun with vctrl kept (no preset), lock low
   * - end-band failure in LOCK (Section 6.2)
     - FAIL
   * - no lock 2500 cycles (10 µs) after the search
     - FAIL
   * - APPLY in PRESET, SEARCH or FAIL
     - PRESET
   * - APPLY in CLOSE, LOCK, TRIM or RUN with a far word
     - PRESET
   * - enable low
     - RESET

The time-out runs from the end of the search until the first lock of that
calibration, through any rerun of the closing, and is not armed after a
relock. A false-lock rerun while lock is high counts as a loss of lock.

4.3 Word changes
----------------

A write to APPLY copies the staging word into the shadow word on the same
edge. The 24-bit word {nint, frac} is compared with the word of the last
band search, which is taken from the shadow word during SEARCH and resets to
the reset word. A word is far when it differs from that word by more than
its 1/64 (word >> 6), or when its nint is below 9. The action depends on the
state, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - State at APPLY
     - Action
   * - RESET, BIAS, OSC_ON
     - the word is taken, the sequence goes on
   * - PRESET, SEARCH
     - restart at PRESET with the new word
   * - CLOSE, LOCK, TRIM, RUN
     - a far word restarts at PRESET, and any other word is ramped
       (Section 6.5)
   * - FAIL
     - restart at PRESET

A restart at PRESET runs the whole sequence from there, and PRESET fails at
once for an nint below 9. Small changes are each compared with the word of
the last search, so a series of them restarts the sequence once their sum
passes 1/64.

4.4 Lock and loss of lock
-------------------------

Lock is declared in LOCK when the reference has been inside [pa, pb] for 64
rising edges in a row (Section 5.2), and it stays high in TRIM and RUN. Four
misses among the last 16 edges while lock is high are a loss of lock, so lock
goes low, the loss bit is set and the count of losses rises. With relock_en
the sequencer returns to LOCK with the loop closed and vctrl kept, and
declares lock again after 64 cycles in the window. It then goes on to RUN,
since the trim search runs only once after each band search, unless a loss cut
it short. Without relock_en the sequencer stays in RUN with lock low until a
restart, or until relock_en is set. A loss in TRIM without relock_en lets the
trim search finish, and RUN follows with lock low.

5. Closing the loop
===================

5.1 Release
-----------

The divider, delay cell and retimers are held in reset from reset until the
release, and both PFDs and the cells as well. The release runs as listed
below, where edge k is the first rising reference edge after the close
request.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Edge
     - Event
   * - third falling edge in CLOSE
     - The sequencer raises its close request and drops preset.
   * - rising edge k
     - The release flop of loop_release takes the close request.
   * - first VCO edge after edge k
     - div_rst_n rises from one flop on ck_vco, so every divider, delay-cell
       and retimer flop leaves reset on that VCO edge and the first pa and pb
       fall near rising edge k+1.
   * - falling edge after edge k
     - pfd_rst_n and cp_en rise from one flop each, 2 ns after edge k, so both
       PFDs start on the same reference edge, k+1.
   * - next falling edge
     - The sequencer enters LOCK and the lock detector starts to count.

A rerun after a false lock drops the close request on its first edge, so
div_rst_n falls on the VCO edge after the next rising edge and pfd_rst_n on
the falling edge after that. Both are held for two reference cycles before the
release above, and vctrl keeps its value because preset stays low.

5.2 Lock window and false-lock signature
----------------------------------------

pa, pb, up_a, dn_a, up_b, dn_b and the swap bit are sampled together on the
rising reference edge. The swap bit is the one the muxes held at that edge,
set on the falling edge before it. The early phase is pa and the late phase
pb while swap is low, and the reverse while it is high. The PFD of the early
phase is a while swap is low and b while it is high.

The reference is inside the window when the early phase is high and the late
phase low at the rising edge. The false-lock signature is the late phase's
PFD pumping down (its dn high) while the early phase's PFD is idle (up and dn
both low) at the rising edge. Both results are moved to the falling edge by
one flop, and the counts below run only in LOCK, TRIM and RUN.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Count
     - Rule
   * - lock
     - 64 edges in a row inside the window, any miss restarts the count
   * - loss of lock
     - 4 or more misses among the last 16 edges
   * - false lock
     - 8 edges in a row with the signature, whatever relock_en says

6. Calibration and tracking
===========================

6.1 Band search
---------------

The search runs one step for each band bit from bit 5 down, starting from
band 32. A step sets its trial bit, waits 8 cycles for the oscillator to
settle, counts VCO cycles during a gate of 16 cycles, and takes the count 3
cycles after the gate closes, once the Gray code has passed both reference
flops (Section 7). A step is therefore 27 cycles, and the search 162 cycles
plus one to start and one to hand over to the sequencer. The trial bit is
kept when the count is at most 16 N, with N = word/2^20 of the shadow word, so
the search ends on the fastest band that is not fast at vctrl = 0.35 V.

The VCO counter is never cleared, so that its Gray code changes by one bit a
VCO cycle, also at the start of a gate. The search takes the difference of
the counts before and after the gate, modulo 1024. The gate passes two flops
on ck_vco at each end, so the difference is the count of VCO edges in the
gate to within one (0.4 % at 3.9 GHz, 0.65 % at 2.4 GHz). The SEARCH register
holds the count of the last step.

With band_ovr_en set, the search is skipped (SEARCH lasts two cycles), the
band follows BAND_OVR in every state, and no band steps are taken.

6.2 Band steps before lock
--------------------------

In LOCK only, the band steps by one while vctrl stays outside the inner
window. The monitor must report the same side for 16 falling edges in a row,
and 64 cycles must have passed since the last step or since LOCK was entered.
mon_hi (vctrl high, the ring slow) raises the band and mon_lo lowers it. Both
monitor outputs high at once count as inside. A step that would pass band 63
or band 0 is instead the end-band failure, and the sequencer goes to FAIL.
Steps are never taken in TRIM or RUN.

6.3 Tracking
------------

During PRESET and SEARCH the tracking code is held at 128 and trk_fast is
high, so vtrk has settled before the first count. In LOCK and RUN with
track_en set, 16 falling edges in a row on one side of the inner window step
the code by one, up for mon_hi and down for mon_lo, and the 16 checks then
start again. Steps are at least 625 cycles (2.5 µs) apart. The hold-off
restarts at every preset, so the first step comes at the earliest 625 cycles
after the search and leaves the pull-in to the band steps. At 0 or 255 the
code stops, trk_end is set and the loop stays closed. The code is kept
through a rerun or a relock.

6.4 Duty trim
-------------

The duty rises with the trim code, and duty_hi high means the duty is too
high. In TRIM, with trim_en set and trim_ovr_en clear, a successive
approximation sets each bit from bit 6 down, starting from code 64. Each
decision waits 32 cycles (DUTY_SETTLE) and then clears the trial bit if
duty_hi is high. trim_half is high during the decision of bit 0 only, so the
last decision is made half a step up and the result is rounded rather than
truncated. In RUN the code then steps by one every 32 cycles, down while
duty_hi is high and up while it is low, so it alternates between the two
codes either side of 50 %. The search takes 7 x 32 cycles and runs once after
each band search. With trim_ovr_en set, trim follows TRIM_OVR and TRIM is
skipped.

6.5 Word ramp and swap hold
---------------------------

The word that drives the accumulator and nint_q follows the shadow word at
once outside CLOSE, LOCK, TRIM and RUN. In those states it moves toward the
shadow word by at most word >> 17 LSB a cycle, which is 1.9e-3 of N a
microsecond. A change of 1/64 of N therefore takes about 2,048 cycles (8.2 µs). The
combined 24-bit word ramps through nint changes as one number.

The swap bit follows the LFSR only while swap_en and lock are high and no
hold is set. The hold is set by the first miss of the lock window in any
closed-loop state and is cleared when the window has held 64 edges in a row
again, which is the lock condition. The hold therefore stops swapping during
a word ramp as soon as the phase leaves the window.

7. Clock domains and crossings
==============================

The logic has three clock domains: the falling reference edge, the rising
reference edge and ck_vco. Every crossing is listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 24 50

   * - Signal
     - From, to
     - Crossing
   * - gate of the VCO counter
     - falling ref, ck_vco
     - two flops on ck_vco (vco_counter)
   * - Gray count
     - ck_vco, falling ref
     - two flops on the falling edge, read 3 cycles after the gate closes,
       when the count has stopped
   * - close request
     - falling ref, rising ref
     - same clock, half-cycle path of 2 ns
   * - release to div_rst_n
     - rising ref, ck_vco
     - one flop by design, so that its latency in the first divider count
       is fixed; it resolves within one VCO period
   * - release to pfd_rst_n, cp_en
     - rising ref, falling ref
     - same clock, half-cycle path of 2 ns
   * - pa, pb, up_a, dn_a, up_b, dn_b
     - asynchronous, rising ref
     - one flop on the rising edge, then a second on the falling edge, a
       synchronizer with a half cycle of resolution time
   * - swap for the window
     - falling ref, rising ref
     - same clock, half-cycle path of 2 ns
   * - mon_hi, mon_lo
     - monitor clocked by the reference, falling ref
     - one flop, as the comparators are settled at the falling edge
   * - duty_hi
     - asynchronous, falling ref
     - two flops (duty_trim)
   * - reg_we, reg_addr, reg_wdata
     - falling ref
     - synchronous, set up by the driver before the falling edge
   * - rst_n
     - asynchronous
     - asserted asynchronously, and must be released away from the falling
       reference edge; the VCO-clock flops leave reset with their inputs low

8. Latency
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

9. Loop core
============

9.1 Accumulator
---------------

The word added each cycle is frac with its LSB forced high, so every word has
the full period of 2^20 cycles. From a zero residue, the first n cycles give
exactly floor(n*(frac | 1)/2^20) carries.

9.2 Gain LUT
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

9.3 Sigma-Delta modulator
-------------------------

The modulator works in units of 2^-20 Tvco, so one code step (Tvco/8) is 2^17.
Each cycle, sum = state + residue + step*2^10, q = floor(sum/2^17) clipped to
0 to 8, and the new state is sum - q*2^17. The cell count is m = 4 + q with
cancel_en high and 8 with it low. The clipped part can only come from the LUT
correction, which is a first difference, so it is paid back on later cycles and
the 23-bit signed state never overflows.

9.4 DWA and swap
----------------

The selected cells are pointer to pointer + m - 1, modulo 16, and the pointer
then moves on by m. A constant code therefore uses every cell exactly m times
in 16 cycles. With dwa_en low the window starts at cell 0 (thermometer code).
The selects, swap and mcode are registered together, and the registered
selects are inverted while swap is high, so that m cells stay on the late path
when the muxes exchange the phases.

9.5 LFSR
--------

The LFSR is a Fibonacci register whose new LSB is state[27] XOR state[24], and
its output is state[27]. The seed is 28'h9E3779B. The all-zero state, which
only an upset can reach, reloads the seed. The swap request to dwa is the gated swap_en of Section 6.5
AND state[27].

10. Reset values
================

The registers of the loop core and their reset values are listed below.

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

Every register of the other modules resets to 0 except those listed below.
In particular the sequencer starts in RESET, lock and cal_fail are low, and
div_rst_n and pfd_rst_n hold the divider and the PFDs in reset.

.. list-table::
   :header-rows: 1
   :widths: 22 22 12 44

   * - Register
     - Module
     - Bits
     - Reset value
   * - ctrl
     - regs
     - 10
     - 10'h33F
   * - staged_nint, staged_frac_hi, staged_frac_lo
     - regs
     - 24
     - 15, 4'h9, 16'h999A
   * - word, search_word
     - regs
     - 24 each
     - 24'hF9999A (N = 15.6)
   * - band_ovr
     - regs
     - 6
     - 32
   * - trim_ovr
     - regs
     - 7
     - 64
   * - band
     - band_search
     - 6
     - 32
   * - bit_index
     - band_search
     - 3
     - 5
   * - trk
     - track
     - 8
     - 128
   * - word
     - word_ramp
     - 24
     - 24'hF9999A
   * - trim
     - duty_trim
     - 7
     - 64
   * - bit_index
     - duty_trim
     - 3
     - 6

11. Co-simulation wrappers
==========================

11.1 Loop core
--------------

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

11.2 Whole logic
----------------

orpal_logic_cosim carries every port of orpal_logic. ngspice's vlnggen shim
sets and reads port bits through a 32-bit int, and a 64-bit output vector was
seen to repeat its lower half in its upper half, so no vector may be wider
than 32 bits. The ports therefore go in two input vectors and three output
vectors. vlnggen places vectors of up to 16 bits ahead of wider ones, and the
wrapper declares them in the order that its inputs.h and outputs.h give. The
d_cosim input list is din_analog[11] down to din_analog[0], then din_port[20]
down to din_port[0]. The output list is dout_read[15] down to dout_read[0],
then dout_loop[31] down to dout_loop[0], then dout_codes[20] down to
dout_codes[0]. The input bits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Bits
     - Signal
     - Meaning
   * - din_analog[0]
     - ref
     - 250 MHz reference
   * - din_analog[1]
     - ck_vco
     - VCO clock
   * - din_analog[2]
     - rst_n
     - asynchronous reset, active low
   * - din_analog[3], [4]
     - pa, pb
     - retimer outputs
   * - din_analog[5], [6]
     - up_a, dn_a
     - PFD a outputs
   * - din_analog[7], [8]
     - up_b, dn_b
     - PFD b outputs
   * - din_analog[9], [10]
     - mon_hi, mon_lo
     - vctrl monitor
   * - din_analog[11]
     - duty_hi
     - duty detector
   * - din_port[0]
     - reg_we
     - register write strobe
   * - din_port[4:1]
     - reg_addr
     - register address
   * - din_port[20:5]
     - reg_wdata
     - write data

The output bits are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 20 56

   * - Bits
     - Signal
     - Meaning
   * - dout_read[15:0]
     - reg_rdata
     - read data
   * - dout_loop[15:0]
     - sel
     - cell selects
   * - dout_loop[16]
     - carry
     - divider carry
   * - dout_loop[17]
     - swap
     - path swap
   * - dout_loop[21:18]
     - nint_q
     - divider integer word
   * - dout_loop[22]
     - div_rst_n
     - divider release
   * - dout_loop[23]
     - pfd_rst_n
     - PFD release
   * - dout_loop[24]
     - cp_en
     - cell enable
   * - dout_loop[25]
     - preset
     - loop-filter preset
   * - dout_loop[26]
     - bias_en
     - bias enable
   * - dout_loop[27]
     - osc_en
     - oscillator enable
   * - dout_loop[28]
     - trk_fast
     - tracking DAC RC bypass
   * - dout_loop[29]
     - lock
     - lock status
   * - dout_loop[30]
     - cal_fail
     - calibration failure
   * - dout_loop[31]
     - trim_half
     - half trim step
   * - dout_codes[5:0]
     - band
     - oscillator band
   * - dout_codes[13:6]
     - trk
     - tracking code
   * - dout_codes[20:14]
     - trim
     - duty trim code

make cosim-logic builds build/cosim_logic/orpal_logic_cosim.so, and
tests/cases/logic_cosim_smoke.sp shows a deck that drives it.

12. Use in an ngspice deck
==========================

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

13. Build and verification
==========================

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
   * - cosim-logic
     - build/cosim_logic/orpal_logic_cosim.so through vlnggen (Verilator)
   * - gain-lut
     - rewrites rtl/gain_lut_table.svh from its generator
   * - logic-lint
     - Verilator lint with every warning on, of orpal_loop_cosim,
       orpal_logic and orpal_logic_cosim
   * - logic-test
     - the tests of tests/test_logic.py, test_logic_reset.py,
       test_logic_units.py and test_logic_cosim.py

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

The whole logic has the tests below, which need Icarus (iverilog and vvp)
and, for the co-simulation test, ngspice with vlnggen.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Test
     - Known answer
   * - reset (tests/test_logic_reset.py)
     - no unknown output bit of orpal_logic in reset and 8 cycles after it,
       with ck_vco running and with ck_vco stopped, the read data taken at
       every address; 48 unknown bits on a copy of rtl/ with the band left
       out of reset (tests/faults/logic_band_reset.patch); an exception, not
       a count, for a compile error, a crash or a missing final line
   * - VCO counter (tb_vco_counter)
     - count of VCO edges in the gate within one, equal on both sides of the
       handover, at 1.2 to 5.5 GHz, and one Gray bit a VCO edge
   * - lock detector (tb_lock_detect)
     - lock after 64 edges in the window and not 63, with and without swap,
       loss on 4 misses in 16 and not on 3 in 16 or 4 in 17, false lock after
       8 cycles of the signature and not 7
   * - sequence (tb_sequence)
     - the cycle counts of Section 4.1, lock 300 cycles after reset, band 30
       for N = 15.6 and 17 for N = 12.3 with the testbench's oscillator, the
       release timing of Section 5.1, a false-lock rerun without preset, a
       loss and relock, a ramped word at word >> 17 a cycle, a far word, a
       failure for nint = 8 and the restart from it, two tracking steps 625
       cycles apart, seven band steps 64 cycles apart down to band 0 and the
       end-band failure, the band override, and the time-out 2500 cycles
       after the search
   * - random (tb_random)
     - four runs of 10,000 cycles between resets with random window,
       PFD, monitor and duty inputs and random register writes (seed 11),
       every state reached, and on every cycle: no unknown output, lock only
       in TRIM and RUN, cal_fail exactly in FAIL, trk_fast exactly in PRESET
       and SEARCH with trk at 128, never preset with cp_en, cp_en equal to
       pfd_rst_n and high only in or one cycle after a closed-loop state, swap
       only after a cycle of lock, trim_half only in TRIM
   * - co-simulation (tests/test_logic_cosim.py)
     - vector order in vlnggen's headers as in Section 11.2, and in ngspice
       the reset values, bias_en, osc_en and trk_fast on the falling edges of
       11, 43 and 75 ns, a register write read back, and band 0 from a
       search against a 4 GHz clock; the reference on the wrong bit must fail

Each unit testbench prints one line per check and a final failure count, and
its pytest case also runs it on a copy of rtl/ with one slip (a binary
handover, a lock count of 63, a preset of 49 cycles, preset not gated by
cp_en), which it must find.
python/orpal/logic_reset.py is the reset test's runner. It returns the count
of unknown output bits and prints ``unknown_outputs = N`` when run as a
script.

14. Logic bench around the loop model
=====================================

The logic bench closes the loops of orpal_logic around the sampled loop model
of python/orpal/model.py, so that the sequencer, band search, loop release,
lock detection, tracking, word ramp and duty trim act on a loop that behaves
as the circuit does. cocotb 2 drives the RTL in Icarus Verilog (iverilog
-g2012) through the wrapper tests/logic/orpal_logic_bench.sv. The plant,
python/orpal/logic_plant.py, takes one step a reference cycle from one falling
reference edge to the next, as the model's loop does, and uses the model's
Loop, Analog, PhaseDetector and BandTable unchanged.

14.1 One reference cycle
------------------------

The wrapper makes the reference (4 ns, falling edges at 2 ns + k 4 ns) and
the oscillator clock ck_vco. The bench acts 100 ps after each falling edge.
It reads the logic's outputs, steps the plant through the coming cycle, and
writes the plant's answer, which holds through the rising edge in the middle
of the cycle and up to the next falling edge. The order is listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Time
     - Action
   * - falling edge k + 100 ps
     - outputs read (one 52-bit vector, status from reg_rdata at address 8)
   * - same
     - plant stepped to falling edge k+1 with those outputs held
   * - same
     - pa, pb, up_a, dn_a, up_b, dn_b, mon_hi, mon_lo and duty_hi written
       (one 9-bit vector), ck_vco period set
   * - rising edge k
     - logic samples pa, pb and the PFD outputs
   * - falling edge k+1
     - logic samples mon_hi, mon_lo and a register write

The ck_vco period is the plant's mean period over the step, and the clock
stops while osc_en is low. Its phase is not tied to the plant's phase. The
wrapper records the time at which div_rst_n rises, and the plant starts its
divider on its own next oscillator edge after that time, so the first
divider edge comes M = nint_q + carry cycles later. The PFDs leave reset at
the start of the first step with pfd_rst_n high. A case fails if pfd_rst_n
rises more than 100 ps after a falling reference edge, because the plant could
not then free its PFDs at the time the circuit would.

14.2 Plant
----------

The plant's rules are listed below. The values that do not come from the
model bench were chosen for the bench.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Quantity
     - Rule
   * - vctrl
     - model's filter (R, C1, C2) charged by the cells of the released PFDs
       while cp_en is high, held at 0.35 V while preset is high, 0.20 V at
       power-up
   * - oscillator frequency
     - band's tuning curve at vctrl (BandTable) times the tracking curve at
       vtrk times a temperature factor, zero while osc_en is low
   * - tracking curve
     - the model run's frequency against code (TrackingCurve), or 0.2 % a
       code about 128 in a file without one
   * - vtrk
     - follows trk through the DAC's RC, or through its bypass while trk_fast
       is high, with the run's time constants (2 us and 2 ns in a file
       without them)
   * - divider
     - held while div_rst_n is low, early phase high for 2 oscillator
       cycles from each divider edge, late phase for the 2 after
   * - pa, pb
     - early and late phase at the rising reference edge, (late, early) while
       swap is high
   * - up_a, dn_a, up_b, dn_b
     - each PFD's outputs just before the rising reference edge, PFD a fed by
       pa and PFD b by pb
   * - mon_hi, mon_lo
     - vctrl at the end of the step above 0.45 V, below 0.25 V
   * - duty_hi
     - duty = 50 % + offset + step (trim - 64 + trim_half / 2) above 50 %
   * - in window
     - early phase high and late phase low at the rising reference edge

The duty detector's values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Offset at trim 64 (%)
     - Step (%)
   * - tt
     - -2.0
     - 0.25
   * - ss
     - -2.5
     - 0.35
   * - ff
     - +1.5
     - 0.20

Two faults can be injected. A lone reference edge reaches the PFD fed by the
early phase at a falling edge, and a dropped reference pulse is missed by the
PFD fed by the late phase. Either leaves one PFD a cycle apart from the other.

14.3 Parameters
---------------

The plant's parameters at tt, ss and ff are in
tests/cases/logic_plant_<corner>.json. ``make logic-plant`` runs the model
bench at each corner and converts its model_plant.json with
python/orpal/gen_logic_plant.py. Each file names the commit and corner of
the run that made it. The committed files come from the model bench's runs at
commit ed7335c at tt, ss and ff (schematic), made while the tree held
uncommitted document edits, so the files name ed7335c-dirty. The model bench measures a few
bands only, and the model's band table holds the end bands flat beyond the
measured ones, so the generator adds band 0 and band 63 on the line in log f
through the lowest and highest measured bands where they were not measured
(bands 0 and 63 at tt, band 0 at ss, band 63 at ff). The committed
oscillator has no tracking input yet, so the files hold no tracking record,
and the plant takes 0.2 % a code and an RC of 2 us.

14.4 Cases
----------

Every case starts from reset with a new plant. Lock time is counted from the
release of reset for the reset word (N = 15.6), from the write that enables
the sequencer when a case starts on another word, and from the first write of
the new word in a case that changes it. The first error is the reference edge
less the first divider edge after the release. A held lock means 256 cycles after
lock with lock high, the reference inside the window on every cycle, and the
mean oscillator frequency within 200 ppm of N times the reference. The cases,
their expected outcomes and the figures of the run of
``signoff sim signoff/orpal.toml logic`` at commit 4893aa7 are listed below.
Every case passed in that run.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Case
     - Expected outcome
     - Figure (commit 4893aa7)
   * - lock_tt_n96, lock_tt_n156
     - lock within 3 us at N = 9.6 and 15.6 at tt, held
     - 1.272 us, 1.372 us
   * - lock_ss_n96, lock_ss_n156
     - the same at ss
     - 1.292 us, 1.572 us
   * - lock_ff_n96, lock_ff_n156
     - the same at ff
     - 1.240 us, 1.392 us
   * - phase_n96_0 to _7, phase_n156_0 to _7
     - no false lock and lock within 3 us from 8 divider start phases at tt
     - 1.272 us at N = 9.6, 1.332 to 1.372 us at N = 15.6, first error
       -717 to +55 ps
   * - phase_ss_n96_0 to phase_ss_n156_7
     - the same at ss
     - 1.292 us at N = 9.6, 1.572 to 1.592 us at N = 15.6, first error
       -641 to -29 ps
   * - phase_ff_n96_0 to phase_ff_n156_7
     - the same at ff
     - 1.232 to 1.252 us at N = 9.6, 1.372 to 1.392 us at N = 15.6, first
       error -743 to -21 ps
   * - false_lock_lone_edge
     - swap off, lone edge in run: false lock seen, closing rerun, lock within
       3 us
     - seen after 0.056 us, lock 0.520 us after the edge
   * - false_lock_dropped_reference
     - swap off, pulse dropped in run: the same
     - seen after 0.056 us, lock 0.488 us after the pulse
   * - lone_edge_at_close
     - lone edge at the early-phase PFD one cycle after the PFDs' release:
       lock within 3 us of reset, held
     - 1.372 us, no false-lock signature
   * - dropped_reference_swap
     - swap on, pulse dropped in run: no signature, no rerun, lock held
     - 4 window misses, no signature
   * - pull_in
     - N = 15.0 + 2^-20, oscillator 2.2 % slow from the close: no rerun, lock
       within 3 us
     - 1.700 us, no rerun
   * - range_outside
     - oscillator scaled so that band 63 at 0.45 V is 1 % below the target:
       calibration failure, lock low, cp_en low
     - failure 1.204 us after reset, band 63
   * - nint_8, nint_16
     - nint 8, and 16 (read back as 0 in the 4-bit register): calibration
       failure, lock low, cp_en low
     - failure at the APPLY
   * - half_word
     - FRAC written without APPLY: no effect, lock held
     - +0.2 ppm against N = 15.6
   * - step_large
     - N from 15.6 to 12.8: new search, lock within 3 us
     - 1.176 us
   * - step_small_swap
     - N from 15.6 to 15.381 (0.9 N/64) with swap on: lock held, no search
     - new word in 7.372 us, lock never low
   * - apply_in_failure
     - N = 12.8 written and applied after the failure of nint 8: lock within
       3 us
     - 1.396 us
   * - band_edge_low, band_edge_high
     - target 0.1 % below and above band 40 at 0.35 V: lock within 3 us
     - 1.456 us on band 39, 1.232 us on band 40
   * - count_tie_keep, count_tie_drop
     - N = 15.5 with band 32 running exactly 16 N and 16 N + 1 cycles in the
       count window: lock within 3 us
     - 1.248 us on band 32, 1.464 us on band 31
   * - phase_jump
     - reference 1 ns late in run: loss of lock seen and counted, lock again
       by the relock enable
     - lost after 0.028 us, lock again 0.476 us after the jump
   * - phase_jump_no_relock
     - the same jump with the relock enable clear: loss of lock seen and
       counted, lock held low in run
     - lost after 0.028 us, lock low for the next 4 us
   * - duty_trim
     - duty within one step of 50 % in run
     - trim 72, worst error 0.25 %
   * - drift_tracking
     - 80 us of the 1 ms sweep where it slows the oscillator most, from the
       corner's measured drift: tracking steps up, lock held, no window miss
     - -40 to -16.8 C at tt, -3.6 %, trk 128 to 136

The whole sweep takes 250,000 cycles, so the bench's own run holds its
steepest 80 us and the long case drift_sweep holds all of it. That case
starts the plant at -40 C from reset, so that the search sees the cold
oscillator, and sweeps -40 to 105 C and back in 1 ms at tt with the corner's
measured drift. In its run at commit 4893aa7 (python/orpal/logic_bench.py
with the case named) lock held with no window miss, trk moved between 128
and 212 and ended at 158 with vctrl at 0.25 V, and the case took 4.0 CPU
minutes. The case track_end drives the tracking code to 255 with the
oscillator slowing by 0.06 % a microsecond and checks that trk_end is set,
the loop stays closed and lock holds. It takes about 95,000 cycles and 2.0
CPU minutes, so it runs only when it is named. In the same run trk reached
255 after 375.4 us and a drift of -22.5 %, and the case passed.

14.5 Running
------------

``make logic-bench`` runs every case in build/logic_bench through
python/orpal/logic_bench.py, which builds the bench with cocotb's Python
runner and Icarus from PATH. Each case writes its outcome, figures and CPU
seconds as a line of logic_results.jsonl in the run folder, and the runner
reads that file. A build error, a crash or a case with no line counts as a
failure. The runner prints the figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - failures
     - cases that failed or gave no outcome
   * - cases
     - cases run
   * - cpu_minutes
     - CPU time of the runner and the simulator together

The run at commit 4893aa7 took 1.14 CPU minutes for its 74 cases and the reset test.
``python3 python/orpal/logic_bench.py FOLDER CASE ...`` runs some cases by
name, the long ones among them.
