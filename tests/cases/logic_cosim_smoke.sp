ORPAL logic top co-simulation smoke test

* ----------------------------------------------------------------------------
* logic_cosim_smoke.sp    d_cosim port order of orpal_logic_cosim
* ----------------------------------------------------------------------------

.param vdd = 0.7

* Reference rising at 1 ns + k*4 ns, VCO clock at 4 GHz from 20 ns, reset
* released at 10.5 ns, NINT written with 12 at the falling edge of 103 ns
Vref   ref  0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Vvco   vco  0 PULSE(0 {vdd} 20n 10p 10p 115p 250p)
Vrstn  rstn 0 PWL(0 0 10.5n 0 10.52n {vdd})
Vwe    we   0 PWL(0 0 101n 0 101.02n {vdd} 103.5n {vdd} 103.52n 0)

Ain    [ref vco rstn we] [d_ref d_vco d_rstn d_we] to_logic
.model to_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
Ahigh  d_one  tie_high
Alow   d_zero tie_low
.model tie_high d_pullup
.model tie_low  d_pulldown

* ----------------------------------------------------------------------------
* Logic, vectors in vlnggen's order, bits MSB first
* ----------------------------------------------------------------------------

* din_analog[11:0] din_port[20:0] (reg_addr 1, reg_wdata 12)
Alogic [d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_rstn d_vco d_ref
+       d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+       d_one d_one d_zero d_zero d_zero d_zero d_zero d_one d_we]
* dout_read[15:0] dout_loop[31:0] dout_codes[20:0]
+      [r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+       l31 l30 l29 l28 l27 l26 l25 l24 l23 l22 l21 l20 l19 l18 l17 l16
+       l15 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0
+       c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5
+       c4 c3 c2 c1 c0] orpal_logic
.model orpal_logic d_cosim(simulation="$ROOT/build/cosim_logic/orpal_logic_cosim.so" delay=10p)

Aout   [r15 r14 r13 r12 r11 r10 r9 r8 r7 r6 r5 r4 r3 r2 r1 r0
+       l31 l30 l29 l28 l27 l26 l25 l24 l23 l22 l21 l20 l19 l18 l17 l16
+       l15 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0
+       c20 c19 c18 c17 c16 c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5
+       c4 c3 c2 c1 c0]
+      [ar15 ar14 ar13 ar12 ar11 ar10 ar9 ar8 ar7 ar6 ar5 ar4 ar3 ar2 ar1 ar0
+       al31 al30 al29 al28 al27 al26 al25 al24 al23 al22 al21 al20 al19 al18 al17 al16
+       al15 al14 al13 al12 al11 al10 al9 al8 al7 al6 al5 al4 al3 al2 al1 al0
+       ac20 ac19 ac18 ac17 ac16 ac15 ac14 ac13 ac12 ac11 ac10 ac9 ac8 ac7 ac6 ac5
+       ac4 ac3 ac2 ac1 ac0] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

.tran 50p 1000n

.control
run
let read_word = (1*v(ar0) + 2*v(ar1) + 4*v(ar2) + 8*v(ar3) + 16*v(ar4) + 32*v(ar5) +
+ 64*v(ar6) + 128*v(ar7) + 256*v(ar8) + 512*v(ar9) + 1024*v(ar10) + 2048*v(ar11) +
+ 4096*v(ar12) + 8192*v(ar13) + 16384*v(ar14) + 32768*v(ar15))/0.7
let sel_word = (1*v(al0) + 2*v(al1) + 4*v(al2) + 8*v(al3) + 16*v(al4) + 32*v(al5) +
+ 64*v(al6) + 128*v(al7) + 256*v(al8) + 512*v(al9) + 1024*v(al10) + 2048*v(al11) +
+ 4096*v(al12) + 8192*v(al13) + 16384*v(al14) + 32768*v(al15))/0.7
let band_word = (1*v(ac0) + 2*v(ac1) + 4*v(ac2) + 8*v(ac3) + 16*v(ac4) + 32*v(ac5))/0.7
let trk_word = (1*v(ac6) + 2*v(ac7) + 4*v(ac8) + 8*v(ac9) + 16*v(ac10) + 32*v(ac11) +
+ 64*v(ac12) + 128*v(ac13))/0.7
let nint_word = (1*v(al18) + 2*v(al19) + 4*v(al20) + 8*v(al21))/0.7
meas tran nint_before find read_word at=90n
meas tran nint_after find read_word at=150n
meas tran sel_reset find sel_word at=10n
meas tran nint_q find nint_word at=90n
meas tran trk_code find trk_word at=90n
meas tran band_start find band_word at=90n
meas tran band_end find band_word at=990n
meas tran bias_rise when v(al26)=0.35 rise=1
meas tran osc_rise when v(al27)=0.35 rise=1
meas tran trk_fast_rise when v(al28)=0.35 rise=1
echo "nint_before = $&nint_before"
echo "nint_after = $&nint_after"
echo "sel_reset = $&sel_reset"
echo "nint_q = $&nint_q"
echo "trk_code = $&trk_code"
echo "band_start = $&band_start"
echo "band_end = $&band_end"
echo "bias_rise_ns = $&bias_rise"
echo "osc_rise_ns = $&osc_rise"
echo "trk_fast_rise_ns = $&trk_fast_rise"
echo "smoke run complete"
.endc

.end
