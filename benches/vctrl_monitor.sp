ORPAL vctrl_monitor bench
* ----------------------------------------------------------------------------
* vctrl_monitor.sp    monitor trip points, their error and kickback
* ----------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* ck is the inverted reference at 250 MHz, so the comparators decide on the
* falling edge of the reference. vctrl sits at 0.35 V for 20 ns, then ramps at
* 1 mV a clock cycle down and back up through 0.25 V, and up and back down
* through 0.45 V. It is fed through the loop filter's resistor onto C2, and
* vlo and vhi come through 100 kOhm as from the bias block.

Vck ck_n 0 PULSE({vdd} 0 991p 18p 18p 1982p 4n)
Xdrive_ck 0 vdd ck_n ck INVx1_ASAP7_75t_R

Vramp ramp 0 PWL(0 0.35 20n 0.35 30n 0.258 60n 0.258 124n 0.242 188n 0.258
+ 198n 0.442 230n 0.442 294n 0.458 358n 0.442)
Rvctrl ramp vctrl {3.5k*rfac}
Cvctrl vctrl 0 {3.3p*cfac}

Vlo lo_src 0 0.25
Vhi hi_src 0 0.45
Rlo lo_src vlo 100k
Rhi hi_src vhi 100k

* ----------------------------------------------------------------------------
* Device and loads
* ----------------------------------------------------------------------------
* Each output drives one kit inverter input, as the logic's first stage.

Xdut vdd 0 ck vctrl vlo vhi hi lo vctrl_monitor
Xtap_hi 0 vdd hi tap_hi INVx1_ASAP7_75t_R
Xtap_lo 0 vdd lo tap_lo INVx1_ASAP7_75t_R
Cwtap_hi tap_hi 0 {cwire}
Cwtap_lo tap_lo 0 {cwire}

* Branch currents of these models carry noise near the default abstol of
* 1 pA, which stalls the time step at source edges, so abstol is 100 pA.
* Gear integration and the default charge tolerance are used as in the
* closed-loop runs.

.options method=gear abstol=1e-10
.ic v(vctrl)=0.35 v(vlo)=0.25 v(vhi)=0.45

.control
* The DC operating point can diverge to NaN on these models at ff and -40 C,
* so the run starts with uic from the initial conditions above. Steps stop
* at 5 ps, as in the loop runs and under the latch's regeneration time.
tran 1p 362n 0 5p uic

* ----------------------------------------------------------------------------
* Kickback
* ----------------------------------------------------------------------------
* vctrl is flat from 8 to 20 ns and the comparators fire three times.

let failures = 0
let top = -1
let bottom = -1
meas tran top    MAX v(vctrl) FROM=8n TO=20n
meas tran bottom MIN v(vctrl) FROM=8n TO=20n
if (top < 0) | (bottom < 0)
  let failures = failures + 1
end
let kick = 1e6*(top - bottom)
echo "kickback_uv = $&kick"

* ----------------------------------------------------------------------------
* Trip points
* ----------------------------------------------------------------------------
* The decision that flips an output is taken at the last ck rising edge
* before the flip. The trip point is taken halfway between vctrl at that edge
* and at the edge before, which read on opposite sides, so it is good to
* 0.5 mV.

let half = 0.5*v(vdd)[0]
let worst = 0
let latest = 0

let flip = -1
let edge = -1
let now = -1
let before = -1
meas tran flip WHEN v(lo)=$&half RISE=1 TD=60n
let search = flip - 1.5n
meas tran edge WHEN v(ck)=$&half RISE=1 TD=$&search
let earlier = edge - 4n
meas tran now    FIND v(vctrl) AT=$&edge
meas tran before FIND v(vctrl) AT=$&earlier
if (flip < 0) | (edge < 0) | (edge > flip) | (now < 0) | (before < 0)
  let failures = failures + 1
end
let trip_lo_falling = 0.5*(now + before)
let set_lo = flip
let error = abs(1000*(trip_lo_falling - 0.25))
if error > worst
  let worst = error
end
if flip - edge > latest
  let latest = flip - edge
end
echo "trip_lo_falling_v = $&trip_lo_falling"

let flip = -1
let edge = -1
let now = -1
let before = -1
meas tran flip WHEN v(lo)=$&half FALL=1 TD=124n
let search = flip - 1.5n
meas tran edge WHEN v(ck)=$&half RISE=1 TD=$&search
let earlier = edge - 4n
meas tran now    FIND v(vctrl) AT=$&edge
meas tran before FIND v(vctrl) AT=$&earlier
if (flip < 0) | (edge < 0) | (edge > flip) | (now < 0) | (before < 0)
  let failures = failures + 1
end
let trip_lo_rising = 0.5*(now + before)
let clear_lo = flip
let error = abs(1000*(trip_lo_rising - 0.25))
if error > worst
  let worst = error
end
if flip - edge > latest
  let latest = flip - edge
end
echo "trip_lo_rising_v = $&trip_lo_rising"

let flip = -1
let edge = -1
let now = -1
let before = -1
meas tran flip WHEN v(hi)=$&half RISE=1 TD=230n
let search = flip - 1.5n
meas tran edge WHEN v(ck)=$&half RISE=1 TD=$&search
let earlier = edge - 4n
meas tran now    FIND v(vctrl) AT=$&edge
meas tran before FIND v(vctrl) AT=$&earlier
if (flip < 0) | (edge < 0) | (edge > flip) | (now < 0) | (before < 0)
  let failures = failures + 1
end
let trip_hi_rising = 0.5*(now + before)
let set_hi = flip
let error = abs(1000*(trip_hi_rising - 0.45))
if error > worst
  let worst = error
end
if flip - edge > latest
  let latest = flip - edge
end
echo "trip_hi_rising_v = $&trip_hi_rising"

let flip = -1
let edge = -1
let now = -1
let before = -1
meas tran flip WHEN v(hi)=$&half FALL=1 TD=294n
let search = flip - 1.5n
meas tran edge WHEN v(ck)=$&half RISE=1 TD=$&search
let earlier = edge - 4n
meas tran now    FIND v(vctrl) AT=$&edge
meas tran before FIND v(vctrl) AT=$&earlier
if (flip < 0) | (edge < 0) | (edge > flip) | (now < 0) | (before < 0)
  let failures = failures + 1
end
let trip_hi_falling = 0.5*(now + before)
let clear_hi = flip
let error = abs(1000*(trip_hi_falling - 0.45))
if error > worst
  let worst = error
end
if flip - edge > latest
  let latest = flip - edge
end
echo "trip_hi_falling_v = $&trip_hi_falling"
let trip_lo = 0.5*(trip_lo_falling + trip_lo_rising)
let trip_hi = 0.5*(trip_hi_rising + trip_hi_falling)
let hysteresis_lo = 1000*(trip_lo_rising - trip_lo_falling)
let hysteresis_hi = 1000*(trip_hi_rising - trip_hi_falling)
echo "trip_lo_v = $&trip_lo"
echo "trip_hi_v = $&trip_hi"
echo "hysteresis_lo_mv = $&hysteresis_lo"
echo "hysteresis_hi_mv = $&hysteresis_hi"
echo "ramp_threshold_error_mv = $&worst"
let latest = 1e12*latest
echo "clock_to_output_ps = $&latest"

* ----------------------------------------------------------------------------
* Held levels
* ----------------------------------------------------------------------------
* Each output is read between its own flips, 1 ns clear of them, so every
* decision and every reset in that span shows as a dip of the held high
* level. Both outputs are low while vctrl sits at 0.35 V. A level may sit a
* few mV under ground, so a failed measurement is told by its -1.

let hi_low = -1
let lo_low = -1
let hi_high = -1
let lo_high = -1
let from_lo = set_lo + 1n
let to_lo = clear_lo - 1n
let from_hi = set_hi + 1n
let to_hi = clear_hi - 1n
meas tran hi_low  MAX v(hi) FROM=8n TO=20n
meas tran lo_low  MAX v(lo) FROM=8n TO=20n
meas tran lo_high MIN v(lo) FROM=$&from_lo TO=$&to_lo
meas tran hi_high MIN v(hi) FROM=$&from_hi TO=$&to_hi
if (hi_low < -0.5) | (lo_low < -0.5) | (hi_high < -0.5) | (lo_high < -0.5)
  let failures = failures + 1
end
let held_low = hi_low
if lo_low > held_low
  let held_low = lo_low
end
let held_high = hi_high
if lo_high < held_high
  let held_high = lo_high
end
let held_low = 1000*held_low
let held_dip = 1000*(v(vdd)[0] - held_high)
echo "held_low_max_mv = $&held_low"
echo "held_high_dip_mv = $&held_dip"

* ----------------------------------------------------------------------------
* Decisions at the thresholds
* ----------------------------------------------------------------------------
* vctrl now crosses 0.45 V upward and 0.25 V downward at 50 uV a clock cycle,
* so one decision falls within 25 uV of each trip point. Each first flip
* gives a finer trip point, and each output must end set.

set failed = "$&failures"
set worst = "$&worst"
alter @vramp[pwl] = [ 0 0.35 10n 0.4485 20n 0.4485 260n 0.4515 270n 0.2515 280n 0.2515 520n 0.2485 ]
tran 1p 524n 0 5p uic
let failures = $failed
let worst = $worst
let half = 0.5*v(vdd)[0]

let flip = -1
let edge = -1
let now = -1
meas tran flip WHEN v(hi)=$&half RISE=1 TD=20n
let search = flip - 1.5n
meas tran edge WHEN v(ck)=$&half RISE=1 TD=$&search
meas tran now  FIND v(vctrl) AT=$&edge
if (flip < 20n) | (flip > 258n) | (edge < 0) | (edge > flip) | (now < 0)
  let failures = failures + 1
end
let slow_trip_hi = now
let error = abs(1000*(now - 0.45))
if error > worst
  let worst = error
end
echo "slow_trip_hi_v = $&slow_trip_hi"

let flip = -1
let edge = -1
let now = -1
meas tran flip WHEN v(lo)=$&half RISE=1 TD=280n
let search = flip - 1.5n
meas tran edge WHEN v(ck)=$&half RISE=1 TD=$&search
meas tran now  FIND v(vctrl) AT=$&edge
if (flip < 280n) | (flip > 518n) | (edge < 0) | (edge > flip) | (now < 0)
  let failures = failures + 1
end
let slow_trip_lo = now
let error = abs(1000*(now - 0.25))
if error > worst
  let worst = error
end
echo "slow_trip_lo_v = $&slow_trip_lo"

let hi_end = -1
let lo_end = -1
meas tran hi_end FIND v(hi) AT=258n
meas tran lo_end FIND v(lo) AT=518n
if (hi_end < half) | (lo_end < half)
  let failures = failures + 1
end
echo "threshold_error_mv = $&worst"
echo "measure_failures = $&failures"
.endc

.end
