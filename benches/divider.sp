ORPAL divider bench
* ----------------------------------------------------------------------------
* divider.sp    ratio, pulse width, release and recovery of the divider
* ----------------------------------------------------------------------------

* The first run at 3.9 GHz walks through five phases, in ck cycles:
*   0 to 40       start from a corrupt state with nint = 12, rst low
*   40 to 44.5    rst high, nint set to 9
*   44.5 to 72    nint = 9, carry = 0
*   72 to 118     nint = 15, carry toggled once per output cycle, 7 to 8
*                 cycles after each load as the loop logic does it
*   118.5 to 138  rst high, carry set, released with nint = 15, carry = 1
* The second run releases the divider eight times at nint = 9, carry = 1,
* each release an eighth of a period later against ck than the one before.
* rst falls 30 + 32*i ps ahead of a ck edge, clear of the point 8 to 15 ps
* ahead where the flop decides over the corners.
* A third run at 4.3 GHz repeats the corrupt start only.

.param tck=256.41p
.param sweep=0

Vdd     vdd     0 {vdd}
Vdd_div vdd_div 0 {vdd}

* ----------------------------------------------------------------------------
* Clock and controls
* ----------------------------------------------------------------------------
* The clock source is inverted because it drives a kit inverter. Vck_in
* carries the divider's own clock current. rst and carry come through kit
* buffers, and the static nint bits through 2 kOhm. Each control is the sum
* of a walk source, zero in the sweep, and a sweep source, zero otherwise.

Vck    ck_n   0 PULSE({vdd} 0 0 20p 20p {tck/2-20p} {tck})
Xck    0 vdd ck_n ck INVx1_ASAP7_75t_R
Vck_in ck ck_div 0

Vrst     rst_src rst_sw 0 PWL(0 0 {40*tck} 0 {40*tck+20p} {vdd*(1-sweep)}
+                               {44.5*tck} {vdd*(1-sweep)} {44.5*tck+20p} 0
+                               {118.5*tck} 0 {118.5*tck+20p} {vdd*(1-sweep)}
+                               {121.5*tck} {vdd*(1-sweep)} {121.5*tck+20p} 0)
Vrst_sw  rst_sw  0 PULSE({vdd*sweep} 0 {4*tck-3p} 20p 20p {11*tck} {14.125*tck})
Vnint3   nint3_src 0 {vdd}
Vnint2   nint2_src 0 PWL(0 {vdd*(1-sweep)} {40.5*tck} {vdd*(1-sweep)} {40.5*tck+20p} 0
+                        {72.5*tck} 0 {72.5*tck+20p} {vdd*(1-sweep)})
Vnint1   nint1_src 0 PWL(0 0 {72.5*tck} 0 {72.5*tck+20p} {vdd*(1-sweep)})
Vnint0   nint0_src 0 PWL(0 {vdd*sweep} {40.5*tck} {vdd*sweep} {40.5*tck+20p} {vdd})
Vcarry   carry_src carry_sw PWL(0 0 {78.5*tck} 0 {78.5*tck+20p} {vdd*(1-sweep)}
+                               {92.5*tck} {vdd*(1-sweep)} {92.5*tck+20p} 0
+                               {117.5*tck} 0 {117.5*tck+20p} {vdd*(1-sweep)})
Vcarry_sw carry_sw 0 {vdd*sweep}

Xrst   0 vdd rst_src   rst   HB1xp67_ASAP7_75t_R
Xcarry 0 vdd carry_src carry HB1xp67_ASAP7_75t_R
Rnint3 nint3_src nint3 2k
Rnint2 nint2_src nint2 2k
Rnint1 nint1_src nint1 2k
Rnint0 nint0_src nint0 2k

* ----------------------------------------------------------------------------
* Divider and its loads
* ----------------------------------------------------------------------------
* div drives the delay cell and one input of each swap mux. The mux inputs
* are taken as 0.36 fF each, the charge an AO22x1 input draws over a full
* swing, and dly carries the same mux load.

Xdut   vdd_div 0 ck_div rst nint3 nint2 nint1 nint0 carry div divider
Xdelay vdd 0 ck div dly delay_cell
Cmux_div div 0 {0.73f+cwire}
Cmux_dly dly 0 {0.73f+cwire}

* Corrupt start: the count reads 10, which covers no bit pattern of 12, while
* tc, the load pulse, loaded and div all claim a terminal count, and every
* stage-1 latch holds the opposite of its flop. The release path starts out
* of reset, so that nothing but the counter's own logic can recover it.
.ic v(xdut.q3_n)=0 v(xdut.q2_n)={vdd} v(xdut.q1_n)=0 v(xdut.q0_n)={vdd}
+   v(xdut.x0)={vdd} v(xdut.x1)=0 v(xdut.x2)={vdd} v(xdut.x3)=0
+   v(xdut.tc)={vdd} v(xdut.load_n)=0 v(xdut.load)={vdd} v(xdut.loaded)={vdd}
+   v(xdut.xd)=0 v(xdut.yd)=0 v(xdut.div_n)=0 v(div)={vdd}
+   v(xdut.qs_n)={vdd} v(xdut.qs)=0 v(xdut.rs_n)={vdd} v(xdut.rs)=0

* Branch currents of the kit cells' extracted netlists carry noise near the
* default abstol of 1 pA, which stalls the time step, so abstol is 100 pA.
.options abstol=1e-10 klu

.control
* The DC operating point of the floating TSPC nodes does not converge, and
* the corrupt start needs uic anyway. At ff the step collapsed on the clock
* net with a 5 ps ceiling at some release phases, so the 3.9 GHz runs use
* 4 ps.
tran 4p 35.4n 0 4p uic

let half = 0.5*v(vdd)[0]
let failures = 0

* ----------------------------------------------------------------------------
* Clock period and clock input
* ----------------------------------------------------------------------------

let ck_a = -1
let ck_b = -1
meas tran ck_a WHEN v(ck)=$&half RISE=10
meas tran ck_b WHEN v(ck)=$&half RISE=110
let period = (ck_b - ck_a)/100
if (ck_a < 0) | (ck_b < 0)
  let failures = failures + 1
  let period = 256.41e-12
end

* Charge into the divider's clock pin over one rising edge
let from = ck_a - 0.25*period
let to = ck_a + 0.25*period
let charge = 0
meas tran charge INTEG i(Vck_in) FROM=$&from TO=$&to
let ck_input = 1e15*charge/v(vdd)[0]
echo "ck_input_ff = $&ck_input"

* ----------------------------------------------------------------------------
* Recovery from the corrupt start
* ----------------------------------------------------------------------------
* The first div rise from which the periods are right counts as recovered.

let r1 = -1
let r2 = -1
let r3 = -1
meas tran r1 WHEN v(div)=$&half RISE=1
meas tran r2 WHEN v(div)=$&half RISE=2
meas tran r3 WHEN v(div)=$&half RISE=3
if (r1 < 0) | (r2 < 0) | (r3 < 0)
  let failures = failures + 1
end
let p1 = (r2 - r1)/period
let p2 = (r3 - r2)/period
let recovery = 99
if abs(p2 - 12) < 0.1
  let recovery = r2/period
  if abs(p1 - 12) < 0.1
    let recovery = r1/period
  end
end
echo "recovery_cycles = $&recovery"
echo "ratio_12 = $&p2"

* ----------------------------------------------------------------------------
* Reset and first count
* ----------------------------------------------------------------------------
* rst is high from 40 to 44.5 cycles. The release edge j is the last ck rise
* before the release gate's output rs falls, and the first count is the
* number of whole periods from j to the first div rise, nint + carry - 2.

let from = 40.5*period
let to = 44.5*period
let held = -1
meas tran held MAX v(div) FROM=$&from TO=$&to
let held_mv = 1000*held
echo "div_in_reset_mv = $&held_mv"

let first = vector(2)
let k = 0
repeat 2
  let n = k + 1
  let t_rs = -1
  let t_j = -1
  let t_div = -1
  meas tran t_rs WHEN v(xdut.rs)=$&half FALL=$&n
  let search = t_rs - period
  meas tran t_j WHEN v(ck)=$&half RISE=1 TD=$&search
  meas tran t_div WHEN v(div)=$&half RISE=1 TD=$&t_rs
  if (held < 0) | (t_rs < 0) | (t_j < 0) | (t_div < 0)
    let failures = failures + 1
  end
  let first[k] = floor((t_div - t_j)/period)
  let k = k + 1
end
let first_9_0 = first[0]
let first_15_1 = first[1]
echo "first_count_9_carry0 = $&first_9_0"
echo "first_count_15_carry1 = $&first_15_1"

* ----------------------------------------------------------------------------
* Ratios, pulse width and power
* ----------------------------------------------------------------------------
* Rises after the release: 1 at cycle 52, then nint = 9 to rise 3 at cycle
* 70, the 15 period to rise 4 at 85, then 16 and 15 to rise 6 at 116.

let from = 44.5*period
let rr = vector(6)
let k = 0
repeat 6
  let t = -1
  let n = k + 1
  meas tran t WHEN v(div)=$&half RISE=$&n TD=$&from
  if t < 0
    let failures = failures + 1
  end
  let rr[k] = t
  let k = k + 1
end
let ratio_9 = (rr[2] - rr[0])/period/2
let ratio_15_carry = (rr[4] - rr[3])/period
let ratio_toggle = (rr[5] - rr[3])/period/2
echo "ratio_9 = $&ratio_9"
echo "ratio_15_carry = $&ratio_15_carry"
echo "ratio_carry_toggle = $&ratio_toggle"

let fall = -1
let t_rise = rr[3]
meas tran fall WHEN v(div)=$&half FALL=1 TD=$&t_rise
let edge = -1
let search = t_rise - 0.75*period
meas tran edge WHEN v(ck)=$&half RISE=1 TD=$&search
if (fall < 0) | (edge < 0)
  let failures = failures + 1
end
let high = (fall - t_rise)/period
let ck_to_div = 1e12*(t_rise - edge)
echo "high_cycles = $&high"
echo "ck_to_div_ps = $&ck_to_div"

let t_from = rr[3]
let t_to = rr[5]
let current = 0
meas tran current AVG i(Vdd_div) FROM=$&t_from TO=$&t_to
let power = -1000*current*v(vdd)[0]
echo "divider_power_mw = $&power"
set failures_walk = "$&failures"

* ----------------------------------------------------------------------------
* Release swept over one period
* ----------------------------------------------------------------------------
* rst falls every 14.125 cycles, so release i comes i/8 of a period later
* against ck. For each release the first count, the lag of rs behind j and
* the highest div level between rs and two periods before the first rise
* are taken.

alterparam sweep=1
reset
tran 4p 29.3n 0 4p uic
let half = 0.5*v(vdd)[0]
let failures = $failures_walk
let ck_a = -1
let ck_b = -1
meas tran ck_a WHEN v(ck)=$&half RISE=10
meas tran ck_b WHEN v(ck)=$&half RISE=110
let period = (ck_b - ck_a)/100
if (ck_a < 0) | (ck_b < 0)
  let failures = failures + 1
  let period = 256.41e-12
end

let counts = vector(8)
let lags = vector(8)
let stray = vector(8)
let k = 0
repeat 8
  let n = k + 1
  let t_rs = -1
  let t_j = -1
  let t_div = -1
  let level = -1
  meas tran t_rs WHEN v(xdut.rs)=$&half FALL=$&n
  let search = t_rs - period
  meas tran t_j WHEN v(ck)=$&half RISE=1 TD=$&search
  meas tran t_div WHEN v(div)=$&half RISE=1 TD=$&t_rs
  let to = t_div - 2*period
  meas tran level MAX v(div) FROM=$&t_rs TO=$&to
  if (t_rs < 0) | (t_j < 0) | (t_div < 0) | (level < 0)
    let failures = failures + 1
  end
  let counts[k] = floor((t_div - t_j)/period)
  let lags[k] = 1e12*(t_rs - t_j)
  let stray[k] = 1000*level
  let k = k + 1
end

* the phase window is the share of releases whose count is not the most common
let best = 0
let k = 0
repeat 8
  let same = 0
  let m = 0
  repeat 8
    if counts[m] = counts[k]
      let same = same + 1
    end
    let m = m + 1
  end
  if same > best
    let best = same
  end
  let k = k + 1
end
let window = 1e12*(8 - best)*period/8

let count_min = vecmin(counts)
let count_max = vecmax(counts)
let lag_min = vecmin(lags)
let lag_max = vecmax(lags)
let stray_max = vecmax(stray)
echo "first_count_min = $&count_min"
echo "first_count_max = $&count_max"
echo "first_count_window_ps = $&window"
echo "release_lag_min_ps = $&lag_min"
echo "release_lag_max_ps = $&lag_max"
echo "div_before_first_mv = $&stray_max"
set failures_sweep = "$&failures"

* ----------------------------------------------------------------------------
* Margin at 4.3 GHz
* ----------------------------------------------------------------------------

alterparam sweep=0
alterparam tck=232.56p
reset
tran 4.6p 9n 0 4.6p uic
let half = 0.5*v(vdd)[0]
let fast = 232.56e-12
let failures = $failures_sweep
let r2 = -1
let r3 = -1
let f2 = -1
meas tran r2 WHEN v(div)=$&half RISE=2
meas tran r3 WHEN v(div)=$&half RISE=3
meas tran f2 WHEN v(div)=$&half FALL=1 TD=$&r2
if (r2 < 0) | (r3 < 0) | (f2 < 0)
  let failures = failures + 1
end
let ratio_fast = (r3 - r2)/fast
let high_fast = (f2 - r2)/fast
echo "ratio_12_at_4g3 = $&ratio_fast"
echo "high_cycles_at_4g3 = $&high_fast"
echo "measure_failures = $&failures"
.endc

.end
