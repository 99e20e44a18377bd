* ORPAL clock buffer bench: delay, power and duty at 3.9 GHz
* ----------------------------------------------------------------------------
* clkbuf.sp    clock buffer delay, power and duty at 3.9 GHz
* ----------------------------------------------------------------------------

* The buffer is driven by the oscillator itself, so that osc has the ring's
* own edges and duty. A short search picks the band nearest 3.9 GHz at
* vctrl = 0.35 V and one secant step on vctrl brings it to 3.9 GHz.
*
* ck_div drives the real divider (nint = 15, carry and rst low), delay cell
* and retimer, as in the core. They have their own supply, so the buffer's
* power holds only the charge that their clock inputs draw. Their input load
* changes with the count, so every figure is a mean over the 15 cycles of
* one division, taken after five cycles of settling.
*
* Every run steps at most 2.5 ps, the ceiling that holds at ff, at every
* corner. A longer step can span a whole clock edge in the flops, where
* Newton fails under the kit's gate-tunnelling model and the run stops on a
* collapsed step. The runs are short, so one ceiling costs little.
*
* Figures
*   ckbuf_delay_ps          osc to ck_div at vdd/2, mean of rising and falling
*   ckout_delay_ps          osc to ck_out at vdd/2, mean of rising and falling
*   ckbuf_delay_spread_ps   largest less smallest cycle delay to ck_div
*   clkbuf_power_mw         buffer supply, loads included
*   duty_out_pct            high time of ck_out over its period
*   duty_div_pct            high time of ck_div over its period
*   duty_osc_pct            high time of osc over its period
*   failed_runs             search runs that gave no frequency
*   cpu_minutes             ngspice's analysis time over every run, from rusage

* ----------------------------------------------------------------------------
* Supplies, control and logic inputs
* ----------------------------------------------------------------------------

Vvco    vdd_vco   0 {vdd}
Vbuf    vdd_buf   0 {vdd}
Vload   vdd_load  0 {vdd}
Vbench  vdd_bench 0 {vdd}

Vctrl   vctrl_src 0 0.35
Rctrl   vctrl_src vctrl {3.5k*rfac}
Cctrl   vctrl     0     {3.3p*cfac} ic=0.35

Ven     en_src 0 PWL(0 0 20p 0 40p {vdd})
Xen     0 vdd_bench en_src en BUFx2_ASAP7_75t_R
Vband5  lband5 0 0
Vband4  lband4 0 0
Vband3  lband3 0 0
Vband2  lband2 0 0
Vband1  lband1 0 0
Vband0  lband0 0 0
Xband5  0 vdd_bench lband5 band5 BUFx2_ASAP7_75t_R
Xband4  0 vdd_bench lband4 band4 BUFx2_ASAP7_75t_R
Xband3  0 vdd_bench lband3 band3 BUFx2_ASAP7_75t_R
Xband2  0 vdd_bench lband2 band2 BUFx2_ASAP7_75t_R
Xband1  0 vdd_bench lband1 band1 BUFx2_ASAP7_75t_R
Xband0  0 vdd_bench lband0 band0 BUFx2_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Oscillator, buffer and loads
* ----------------------------------------------------------------------------

Xvco    vdd_vco 0 en vctrl band5 band4 band3 band2 band1 band0 osc vco
Xdut    vdd_buf 0 osc ck_div ck_out clkbuf

* Clock stages on ck_div. The retimer takes div and dly straight, as the
* swap mux passes them with swap low.
Xdivider vdd_load 0 ck_div 0 vdd_load vdd_load vdd_load vdd_load 0 div divider
Xdelay   vdd_load 0 ck_div div dly delay_cell
Xretime  vdd_load 0 ck_div div dly pa pb retimer

* Input charge of the INVx8 repeater of the duty corrector on ck_out
Cout    ck_out 0 4.5f

* Interface wiring, as in the core
Cwen    en     0 {cwire}
Cwband5 band5  0 {cwire}
Cwband4 band4  0 {cwire}
Cwband3 band3  0 {cwire}
Cwband2 band2  0 {cwire}
Cwband1 band1  0 {cwire}
Cwband0 band0  0 {cwire}
Cwctrl  vctrl  0 {cwire}
Cwdiv   ck_div 0 {cwire}
Cwout   ck_out 0 {cwire}

.ic v(xvco.n0)={vdd} v(xvco.n1)=0 v(osc)={vdd} v(xvco.vs)=0.07
.ic v(xvco.y0_0)={vdd} v(xvco.y0_1)={vdd} v(xvco.y0_4)={vdd}
+ v(xvco.y0_5)={vdd} v(xvco.z0_42)={vdd} v(xvco.z0_53)={vdd}
+ v(xvco.z0_54)={vdd}
.ic v(xvco.y1_2)=0 v(xvco.y1_4)=0 v(xvco.y1_5)=0 v(xvco.z1_43)=0
+ v(xvco.z1_50)=0 v(xvco.z1_51)=0 v(xvco.z1_54)=0
.ic v(xvco.y2_3)={vdd} v(xvco.y2_4)={vdd} v(xvco.y2_5)={vdd}
+ v(xvco.z2_40)={vdd} v(xvco.z2_41)={vdd} v(xvco.z2_52)={vdd}
+ v(xvco.z2_54)={vdd}

.options abstol=1e-10

.control
set noaskquit
let vsup = @vvco[dc]
let half = 0.5*vsup
let code = 44
let vc = 0.35
let step = 0
let freq = 0
let period = 1/3.9e9
let ceiling = 2.5p
let tstep = ceiling
let tstop = 0
let ta = -1
let tb = -1
let lvl5 = 0
let lvl4 = 0
let lvl3 = 0
let lvl2 = 0
let lvl1 = 0
let lvl0 = 0
let pass = 0
let failures = 0

* ----------------------------------------------------------------------------
* Band search at 0.35 V, then one step on vctrl
* ----------------------------------------------------------------------------

* A band step is near 2.6 %, so each pass moves the code by the rounded
* log-ratio over that step.
while pass < 5
  let lvl5 = vsup*(floor(code/32) - 2*floor(code/64))
  let lvl4 = vsup*(floor(code/16) - 2*floor(code/32))
  let lvl3 = vsup*(floor(code/8) - 2*floor(code/16))
  let lvl2 = vsup*(floor(code/4) - 2*floor(code/8))
  let lvl1 = vsup*(floor(code/2) - 2*floor(code/4))
  let lvl0 = vsup*(code - 2*floor(code/2))
  alter vband5 dc = $&lvl5
  alter vband4 dc = $&lvl4
  alter vband3 dc = $&lvl3
  alter vband2 dc = $&lvl2
  alter vband1 dc = $&lvl1
  alter vband0 dc = $&lvl0
  alter vctrl dc = $&vc
  alter cctrl ic = $&vc
  if pass = 0
    let period = 1/1.5e9
  end
  let tstop = 7.6*period + 0.1n
  tran $&tstep $&tstop 0 $&tstep uic
  let ta = -1
  let tb = -1
  meas tran ta when v(ck_div)=$&half rise=3 > /dev/null
  meas tran tb when v(ck_div)=$&half rise=7 > /dev/null
  let freq = 0
  if tb > ta
    if ta > 0
      let freq = 4/(tb - ta)
    end
  end
  if freq = 0
    let failures = failures + 1
    let pass = 5
  else
    let step = floor(ln(3.9e9/freq)/0.026 + 0.5)
    let period = 1.05/freq
    if step < 0
      let period = period*exp(-0.03*step)
    end
    if pass = 4
      let step = 0
    end
    if step = 0
      let vc = 0.35 + ln(3.9e9/freq)/0.3
      let pass = 5
    else
      let code = code + step
      if code > 63
        let code = 63
      end
      if code < 0
        let code = 0
      end
      let pass = pass + 1
    end
  end
end

* ----------------------------------------------------------------------------
* Measurement over one division
* ----------------------------------------------------------------------------

alter vctrl dc = $&vc
alter cctrl ic = $&vc
let tstop = 21.6*period + 0.1n
tran $&tstep $&tstop 0 $&tstep uic

* The window opens at the sixth rising edge of osc, well after the divider's
* start-up edges, and holds exactly one division.
let first = 6
let ncycle = 15
let cycle = 0
let edge = 0
let delay = 0
let delay_min = 1
let delay_max = -1
let sum_div = 0
let sum_out = 0
let sum_duty_out = 0
let sum_duty_div = 0
let sum_duty_osc = 0
* Edges of each cycle
while cycle < ncycle
  let edge = first + cycle
  meas tran t_osc_rise when v(osc)=$&half rise=$&edge > /dev/null
  meas tran t_osc_fall when v(osc)=$&half fall=1 td=$&t_osc_rise > /dev/null
  meas tran t_osc_back when v(osc)=$&half rise=1 td=$&t_osc_fall > /dev/null
  meas tran t_div_rise when v(ck_div)=$&half rise=1 td=$&t_osc_rise > /dev/null
  meas tran t_div_fall when v(ck_div)=$&half fall=1 td=$&t_osc_fall > /dev/null
  meas tran t_div_next when v(ck_div)=$&half rise=1 td=$&t_div_fall > /dev/null
  meas tran t_out_rise when v(ck_out)=$&half rise=1 td=$&t_osc_rise > /dev/null
  meas tran t_out_fall when v(ck_out)=$&half fall=1 td=$&t_osc_fall > /dev/null
  meas tran t_out_next when v(ck_out)=$&half rise=1 td=$&t_out_fall > /dev/null
  let delay = 0.5*((t_div_rise - t_osc_rise) + (t_div_fall - t_osc_fall))
  if delay < delay_min
    let delay_min = delay
  end
  if delay > delay_max
    let delay_max = delay
  end
  let sum_div = sum_div + delay
  let sum_out = sum_out + 0.5*((t_out_rise - t_osc_rise) + (t_out_fall - t_osc_fall))
  let sum_duty_out = sum_duty_out + (t_out_fall - t_out_rise)/(t_out_next - t_out_rise)
  let sum_duty_div = sum_duty_div + (t_div_fall - t_div_rise)/(t_div_next - t_div_rise)
  let sum_duty_osc = sum_duty_osc + (t_osc_fall - t_osc_rise)/(t_osc_back - t_osc_rise)
  let cycle = cycle + 1
end

* Means over the division
let last = first + ncycle
meas tran t_start when v(osc)=$&half rise=$&first > /dev/null
meas tran t_end when v(osc)=$&half rise=$&last > /dev/null
meas tran ibuf avg i(vbuf) from=$&t_start to=$&t_end > /dev/null

let osc_ghz = 1e-9*ncycle/(t_end - t_start)
let ckbuf_delay_ps = 1e12*sum_div/ncycle
let ckout_delay_ps = 1e12*sum_out/ncycle
let ckbuf_delay_spread_ps = 1e12*(delay_max - delay_min)
let clkbuf_power_mw = -1e3*ibuf*vsup
let duty_out_pct = 100*sum_duty_out/ncycle
let duty_div_pct = 100*sum_duty_div/ncycle
let duty_osc_pct = 100*sum_duty_osc/ncycle

* Analysis time
rusage time > clkbuf_cost.txt
compose cost values `cut -d "=" -f 2 clkbuf_cost.txt`
let cpu_minutes = cost/60

echo "band_code = $&code"
echo "vctrl_v = $&vc"
echo "osc_ghz = $&osc_ghz"
echo "ckbuf_delay_ps = $&ckbuf_delay_ps"
echo "ckout_delay_ps = $&ckout_delay_ps"
echo "ckbuf_delay_spread_ps = $&ckbuf_delay_spread_ps"
echo "clkbuf_power_mw = $&clkbuf_power_mw"
echo "duty_out_pct = $&duty_out_pct"
echo "duty_div_pct = $&duty_div_pct"
echo "duty_osc_pct = $&duty_osc_pct"
echo "failed_runs = $&failures"
echo "cpu_minutes = $&cpu_minutes"
echo "clkbuf bench complete"
.endc

.end
