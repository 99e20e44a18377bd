ORPAL loop logic co-simulation smoke test

* ----------------------------------------------------------------------------
* cosim_smoke.sp    d_cosim bit order and toggles of the loop logic
* ----------------------------------------------------------------------------

.param vdd     = 0.7
.param fracword = 629146
.param intword  = 12
.func  bitof(word, n) {floor(word/2**n) - 2*floor(word/2**(n+1))}

* Reference, rising at 1 ns + k*4 ns, and reset released at 10.5 ns
Vref   ref   0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Vrstn  rstn  0 PWL(0 0 10.5n 0 10.52n {vdd})

* Enables: cancellation and DWA on, swap and LUT off
Vcan   cancel 0 {vdd}
Vswp   swapen 0 0
Vlut   luten  0 0
Vdwa   dwaen  0 {vdd}

* Integer and fractional words
Vn3    n3  0 {vdd*bitof(intword, 3)}
Vn2    n2  0 {vdd*bitof(intword, 2)}
Vn1    n1  0 {vdd*bitof(intword, 1)}
Vn0    n0  0 {vdd*bitof(intword, 0)}
Vf19   f19 0 {vdd*bitof(fracword, 19)}
Vf18   f18 0 {vdd*bitof(fracword, 18)}
Vf17   f17 0 {vdd*bitof(fracword, 17)}
Vf16   f16 0 {vdd*bitof(fracword, 16)}
Vf15   f15 0 {vdd*bitof(fracword, 15)}
Vf14   f14 0 {vdd*bitof(fracword, 14)}
Vf13   f13 0 {vdd*bitof(fracword, 13)}
Vf12   f12 0 {vdd*bitof(fracword, 12)}
Vf11   f11 0 {vdd*bitof(fracword, 11)}
Vf10   f10 0 {vdd*bitof(fracword, 10)}
Vf9    f9  0 {vdd*bitof(fracword, 9)}
Vf8    f8  0 {vdd*bitof(fracword, 8)}
Vf7    f7  0 {vdd*bitof(fracword, 7)}
Vf6    f6  0 {vdd*bitof(fracword, 6)}
Vf5    f5  0 {vdd*bitof(fracword, 5)}
Vf4    f4  0 {vdd*bitof(fracword, 4)}
Vf3    f3  0 {vdd*bitof(fracword, 3)}
Vf2    f2  0 {vdd*bitof(fracword, 2)}
Vf1    f1  0 {vdd*bitof(fracword, 1)}
Vf0    f0  0 {vdd*bitof(fracword, 0)}

* ----------------------------------------------------------------------------
* Loop logic, both node lists MSB first
* ----------------------------------------------------------------------------

Ain    [f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0
+       n3 n2 n1 n0 dwaen luten swapen cancel rstn ref]
+      [d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10
+       d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] to_logic
.model to_logic adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)

Alogic [d29 d28 d27 d26 d25 d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10
+       d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+      [q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10
+       q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] orpal_logic
.model orpal_logic d_cosim(simulation="$ROOT/build/cosim/orpal_loop_cosim.so" delay=10p)

Aout   [q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10
+       q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+      [nintq3 nintq2 nintq1 nintq0 mcode3 mcode2 mcode1 mcode0 swap carry
+       sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0]
+      to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------

.tran 10p 301n

.control
run
let nint_word = (8*v(nintq3) + 4*v(nintq2) + 2*v(nintq1) + v(nintq0))/0.7
let code_word = (8*v(mcode3) + 4*v(mcode2) + 2*v(mcode1) + v(mcode0))/0.7
meas tran nint_q find nint_word at=300n
meas tran mcode_mean avg code_word from=13n to=293n
meas tran carry_duty avg v(carry) from=13n to=293n
meas tran sel0_duty avg v(sel0) from=13n to=293n
meas tran carry_rise10 when v(carry)=0.35 rise=10
meas tran sel0_rise10 when v(sel0)=0.35 rise=10
meas tran sel15_rise10 when v(sel15)=0.35 rise=10

* The reference crosses mid-supply going down at 3.01 ns + k*4 ns
let carry_rate = carry_duty/0.7
let sel0_rate = sel0_duty/0.7
let carry_delay_ps = 1e12*(carry_rise10 - 3.01n - 4n*floor((carry_rise10 - 3.01n)/4n))
echo "nint_q = $&nint_q"
echo "mcode_mean = $&mcode_mean"
echo "carry_rate = $&carry_rate"
echo "sel0_rate = $&sel0_rate"
echo "carry_delay_ps = $&carry_delay_ps"
echo "sel0_rise10_ns = $&sel0_rise10"
echo "sel15_rise10_ns = $&sel15_rise10"
echo "smoke run complete"
.endc

.end
