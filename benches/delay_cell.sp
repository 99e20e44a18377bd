ORPAL delay cell bench
* ----------------------------------------------------------------------------
* delay_cell.sp    delay from div to dly at 3.9 and 2.4 GHz
* ----------------------------------------------------------------------------

* div comes from the divider itself on the same clock, so the flop that
* launches div and the flop that launches dly are of one type and the delay
* printed is the one the muxes see. The divider runs at nint = 12 after a
* reset of three cycles. A second run repeats it at 2.4 GHz.

.param tck=256.41p

Vdd     vdd     0 {vdd}
Vdd_dly vdd_dly 0 {vdd}

* ----------------------------------------------------------------------------
* Clock and controls
* ----------------------------------------------------------------------------
* The clock source is inverted because it drives a kit inverter. Vck_in
* carries the delay cell's own clock current. The static nint bits come
* through 2 kOhm.

Vck    ck_n   0 PULSE({vdd} 0 0 20p 20p {tck/2-20p} {tck})
Xck    0 vdd ck_n ck INVx1_ASAP7_75t_R
Vck_in ck ck_dly 0

Vrst   rst_src 0 PWL(0 {vdd} {3.5*tck} {vdd} {3.5*tck+20p} 0)
Xrst   0 vdd rst_src rst HB1xp67_ASAP7_75t_R
Vnint3 nint3_src 0 {vdd}
Vnint2 nint2_src 0 {vdd}
Rnint3 nint3_src nint3 2k
Rnint2 nint2_src nint2 2k
Rnint1 0 nint1 2k
Rnint0 0 nint0 2k
Rcarry 0 carry 2k

* ----------------------------------------------------------------------------
* Divider, delay cell and mux loads
* ----------------------------------------------------------------------------
* Each output drives one input of each swap mux, taken as 0.36 fF per input,
* the charge an AO22x1 input draws over a full swing, plus the mux's own wire
* load.

Xdiv   vdd 0 ck rst nint3 nint2 nint1 nint0 carry div divider
Xdut   vdd_dly 0 ck_dly div dly delay_cell
Cmux_div div 0 {0.73f+cwire}
Cmux_dly dly 0 {0.73f+cwire}

* Branch currents of the kit cells' extracted netlists carry noise near the
* default abstol of 1 pA, which stalls the time step, so abstol is 100 pA.
.options abstol=1e-10 klu

.control
* The DC operating point of the floating TSPC nodes does not converge, so the
* run starts from zero with uic. rst holds the divider until 3.5 cycles, so
* div rises at cycles 14 and 26. The rise at 14 is measured and the power is
* read up to the rise at 26, so each run stops two cycles after that.
tran 5p 7.2n 0 5p uic

let half = 0.5*v(vdd)[0]
let failures = 0

let ck_a = -1
let ck_b = -1
meas tran ck_a WHEN v(ck)=$&half RISE=5
meas tran ck_b WHEN v(ck)=$&half RISE=25
let period = (ck_b - ck_a)/20

let div_rise = -1
let dly_rise = -1
let div_fall = -1
let dly_fall = -1
let skip = 8*period
meas tran div_rise WHEN v(div)=$&half RISE=1 TD=$&skip
meas tran dly_rise WHEN v(dly)=$&half RISE=1 TD=$&div_rise
meas tran div_fall WHEN v(div)=$&half FALL=1 TD=$&div_rise
meas tran dly_fall WHEN v(dly)=$&half FALL=1 TD=$&div_rise
if (ck_a < 0) | (ck_b < 0) | (div_rise < 0) | (dly_rise < 0) | (div_fall < 0) | (dly_fall < 0)
  let failures = failures + 1
end
let delay = 1e12*(dly_rise - div_rise)
let delay_tvco = (dly_rise - div_rise)/period
let delay_fall = 1e12*(dly_fall - div_fall)
let low_after = (dly_fall - div_rise)/period
echo "delay_ps_3g9 = $&delay"
echo "delay_tvco_3g9 = $&delay_tvco"
echo "delay_fall_ps_3g9 = $&delay_fall"
echo "both_low_after_tvco_3g9 = $&low_after"

let from = ck_a - 0.25*period
let to = ck_a + 0.25*period
let charge = 0
meas tran charge INTEG i(Vck_in) FROM=$&from TO=$&to
let ck_input = 1e15*charge/v(vdd)[0]
echo "ck_input_ff_3g9 = $&ck_input"

let t_to = div_rise + 12*period
let current = 0
meas tran current AVG i(Vdd_dly) FROM=$&div_rise TO=$&t_to
let power = -1000*current*v(vdd)[0]
echo "delay_cell_power_mw_3g9 = $&power"
echo "measure_failures_3g9 = $&failures"

* ----------------------------------------------------------------------------
* 2.4 GHz
* ----------------------------------------------------------------------------

alterparam tck=416.67p
reset
tran 5p 11.7n 0 5p uic

let half = 0.5*v(vdd)[0]
let failures = 0

let ck_a = -1
let ck_b = -1
meas tran ck_a WHEN v(ck)=$&half RISE=5
meas tran ck_b WHEN v(ck)=$&half RISE=25
let period = (ck_b - ck_a)/20

let div_rise = -1
let dly_rise = -1
let div_fall = -1
let dly_fall = -1
let skip = 8*period
meas tran div_rise WHEN v(div)=$&half RISE=1 TD=$&skip
meas tran dly_rise WHEN v(dly)=$&half RISE=1 TD=$&div_rise
meas tran div_fall WHEN v(div)=$&half FALL=1 TD=$&div_rise
meas tran dly_fall WHEN v(dly)=$&half FALL=1 TD=$&div_rise
if (ck_a < 0) | (ck_b < 0) | (div_rise < 0) | (dly_rise < 0) | (div_fall < 0) | (dly_fall < 0)
  let failures = failures + 1
end
let delay = 1e12*(dly_rise - div_rise)
let delay_tvco = (dly_rise - div_rise)/period
let delay_fall = 1e12*(dly_fall - div_fall)
let low_after = (dly_fall - div_rise)/period
echo "delay_ps_2g4 = $&delay"
echo "delay_tvco_2g4 = $&delay_tvco"
echo "delay_fall_ps_2g4 = $&delay_fall"
echo "both_low_after_tvco_2g4 = $&low_after"

let from = ck_a - 0.25*period
let to = ck_a + 0.25*period
let charge = 0
meas tran charge INTEG i(Vck_in) FROM=$&from TO=$&to
let ck_input = 1e15*charge/v(vdd)[0]
echo "ck_input_ff_2g4 = $&ck_input"

let t_to = div_rise + 12*period
let current = 0
meas tran current AVG i(Vdd_dly) FROM=$&div_rise TO=$&t_to
let power = -1000*current*v(vdd)[0]
echo "delay_cell_power_mw_2g4 = $&power"
echo "measure_failures_2g4 = $&failures"
.endc

.end
