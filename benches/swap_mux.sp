ORPAL swap_mux bench
* ----------------------------------------------------------------------------
* swap_mux.sp    mux delays, their match and swap glitches
* ----------------------------------------------------------------------------

.param tvco=256.41p
.param tref={16*tvco}

Vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* div rises 30 ps after ck edge 1 of every 16 and stays high two cycles, and
* dly is div two cycles later. swap is low for two reference periods, rises
* at 1.5 periods and falls at 2.5 periods, in the middle of the time when div
* and dly are both low. The sources are inverted because each drives a kit
* inverter.

Vck   ck_n   0 PULSE({vdd} 0 {tvco-9p} 18p 18p {tvco/2-18p} {tvco})
Vdiv  div_n  0 PULSE({vdd} 0 {tvco+21p} 18p 18p {2*tvco-18p} {tref})
Vdly  dly_n  0 PULSE({vdd} 0 {3*tvco+21p} 18p 18p {2*tvco-18p} {tref})
Vswap swap_n 0 PULSE({vdd} 0 {1.5*tref-9p} 18p 18p {tref-18p} {4*tref})

Xdrive_ck   0 vdd ck_n   ck   INVx1_ASAP7_75t_R
Xdrive_div  0 vdd div_n  div  INVx1_ASAP7_75t_R
Xdrive_dly  0 vdd dly_n  dly  INVx1_ASAP7_75t_R
Xdrive_swap 0 vdd swap_n swap INVx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Device and loads
* ----------------------------------------------------------------------------

Xdut vdd 0 div dly swap da db swap_mux

Xretimer vdd 0 ck da db pa pb retimer
Xtap_a 0 vdd pa tap_a INVx1_ASAP7_75t_R
Xtap_b 0 vdd pb tap_b INVx1_ASAP7_75t_R
Cwtap_a tap_a 0 {cwire}
Cwtap_b tap_b 0 {cwire}

* Branch currents of these models carry noise near the default abstol of
* 1 pA, which stalls the time step at source edges, so abstol is 100 pA.

.options abstol=1e-10

.control
* The DC operating point can diverge to NaN on these models at ff and -40 C,
* so the run starts from zero with uic. It stops at 11 ns, after the last
* glitch window, since the step sits at its 1 ps ceiling.
tran 0.5p 11n 0 1p uic

* ----------------------------------------------------------------------------
* Delays
* ----------------------------------------------------------------------------
* Period 1 has swap low and period 2 has swap high. Each delay runs from the
* input's crossing to the output's next crossing in the same direction.
* div falls as dly rises, so each mux sees its other input switch during one
* of its own edges, and this alone parts the two delays by a few ps. With the
* edges apart the delays match exactly. The retimer resamples da and db, so
* the mismatch only trims its setup margin of about 190 ps.

let half = 0.5*v(vdd)[0]
let failures = 0
let period = 16*256.41e-12

let start = period
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
meas tran in_rise  WHEN v(div)=$&half RISE=1 TD=$&start
meas tran in_fall  WHEN v(div)=$&half FALL=1 TD=$&start
meas tran out_rise WHEN v(da)=$&half  RISE=1 TD=$&in_rise
meas tran out_fall WHEN v(da)=$&half  FALL=1 TD=$&in_fall
if (in_rise < 0) | (in_fall < 0) | (out_rise < 0) | (out_fall < 0)
  let failures = failures + 1
end
let rise_div_da = (out_rise - in_rise)*1e12
let fall_div_da = (out_fall - in_fall)*1e12
echo "delay_div_da_ps = $&rise_div_da"
echo "delay_fall_div_da_ps = $&fall_div_da"

let start = period
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
meas tran in_rise  WHEN v(dly)=$&half RISE=1 TD=$&start
meas tran in_fall  WHEN v(dly)=$&half FALL=1 TD=$&start
meas tran out_rise WHEN v(db)=$&half  RISE=1 TD=$&in_rise
meas tran out_fall WHEN v(db)=$&half  FALL=1 TD=$&in_fall
if (in_rise < 0) | (in_fall < 0) | (out_rise < 0) | (out_fall < 0)
  let failures = failures + 1
end
let rise_dly_db = (out_rise - in_rise)*1e12
let fall_dly_db = (out_fall - in_fall)*1e12
echo "delay_dly_db_ps = $&rise_dly_db"
echo "delay_fall_dly_db_ps = $&fall_dly_db"

let start = 2*period
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
meas tran in_rise  WHEN v(dly)=$&half RISE=1 TD=$&start
meas tran in_fall  WHEN v(dly)=$&half FALL=1 TD=$&start
meas tran out_rise WHEN v(da)=$&half  RISE=1 TD=$&in_rise
meas tran out_fall WHEN v(da)=$&half  FALL=1 TD=$&in_fall
if (in_rise < 0) | (in_fall < 0) | (out_rise < 0) | (out_fall < 0)
  let failures = failures + 1
end
let rise_dly_da = (out_rise - in_rise)*1e12
let fall_dly_da = (out_fall - in_fall)*1e12
echo "delay_dly_da_ps = $&rise_dly_da"
echo "delay_fall_dly_da_ps = $&fall_dly_da"

let start = 2*period
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
meas tran in_rise  WHEN v(div)=$&half RISE=1 TD=$&start
meas tran in_fall  WHEN v(div)=$&half FALL=1 TD=$&start
meas tran out_rise WHEN v(db)=$&half  RISE=1 TD=$&in_rise
meas tran out_fall WHEN v(db)=$&half  FALL=1 TD=$&in_fall
if (in_rise < 0) | (in_fall < 0) | (out_rise < 0) | (out_fall < 0)
  let failures = failures + 1
end
let rise_div_db = (out_rise - in_rise)*1e12
let fall_div_db = (out_fall - in_fall)*1e12
echo "delay_div_db_ps = $&rise_div_db"
echo "delay_fall_div_db_ps = $&fall_div_db"

let mismatch_0 = abs(rise_dly_db - rise_div_da)
let mismatch_1 = abs(rise_div_db - rise_dly_da)
let mismatch_fall_0 = abs(fall_dly_db - fall_div_da)
let mismatch_fall_1 = abs(fall_div_db - fall_dly_da)
let worst = mismatch_0
if mismatch_1 > worst
  let worst = mismatch_1
end
if mismatch_fall_0 > worst
  let worst = mismatch_fall_0
end
if mismatch_fall_1 > worst
  let worst = mismatch_fall_1
end
echo "mismatch_swap0_ps = $&mismatch_0"
echo "mismatch_swap1_ps = $&mismatch_1"
echo "mismatch_fall_swap0_ps = $&mismatch_fall_0"
echo "mismatch_fall_swap1_ps = $&mismatch_fall_1"
echo "mismatch_ps = $&worst"

* ----------------------------------------------------------------------------
* Swap glitches
* ----------------------------------------------------------------------------
* Each window opens 100 ps before swap crosses and spans 600 ps, while div
* and dly are both low.

let glitch = 0
foreach edge 1.5 2.5
  let from = $edge*period - 100p
  let to = from + 600p
  foreach out da db
    let high = -1
    meas tran high MAX v($out) FROM=$&from TO=$&to
    if high < 0
      let failures = failures + 1
    end
    if high > glitch
      let glitch = high
    end
  end
end
let glitch = 1000*glitch
echo "swap_glitch_mv = $&glitch"
echo "measure_failures = $&failures"
.endc

.end
