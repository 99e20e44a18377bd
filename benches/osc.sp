* ORPAL oscillator bench: bands, gain, range and drift
* ----------------------------------------------------------------------------
* osc.sp    oscillator band sweep, gain, range and drift
* ----------------------------------------------------------------------------

* Every band is run at vctrl = 0.26, 0.35 and 0.44 V. The inner window is
* 0.25 to 0.45 V, narrowed by 10 mV at each end for the threshold error of
* the vctrl monitor, because calibration fails when an end band settles
* outside it. fmin_ghz and fmax_ghz are taken there, and the full window
* (0.20 to 0.50 V) is printed for reference.
*
* Each run starts from the static state of en low, with every bank node at
* its ring node's level, and en rises at 20 ps. Three cycles settle and the
* mean of the next four gives the frequency. A band's run length comes from
* the period of the band below it at 0.26 V, which is always longer.
*
* Figures
*   kvco_pct_per_v   (f(0.44) - f(0.26)) / (0.18 V * f(0.35)), worst band
*   step_pct         f(k+1) / f(k) - 1 at 0.35 V, worst pair
*   overlap_pct      (f_k(0.44) - f_k+1(0.26)) / (f_k(0.44) - f_k(0.26)),
*                    worst over k
*   drift_pct        (f(105 C) - f(-40 C)) / f(25 C), band 32 at 0.35 V. It
*                    is negative: hot is slow, since the threshold does not
*                    move with temperature in these models.
*   vco_power_mw     ring supply at the band and vctrl nearest 3.9 GHz

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------

Vvco    vdd_vco   0 {vdd}
Vbuf    vdd_buf   0 {vdd}
Vbench  vdd_bench 0 {vdd}

* vctrl through the filter resistor, with C2 on the node
Vctrl   vctrl_src 0 0.35
Rctrl   vctrl_src vctrl {3.5k*rfac}
Cctrl   vctrl     0     {3.3p*cfac} ic=0.35

* Logic inputs through kit buffers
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
* Oscillator, buffer and clock loads
* ----------------------------------------------------------------------------

Xvco    vdd_vco 0 en vctrl band5 band4 band3 band2 band1 band0 osc vco
Xclkbuf vdd_buf 0 osc ck_div ck_out clkbuf

* Clock inputs of the divider, delay cell and retimer on ck_div, and the
* input charge of the INVx8 repeater of the duty corrector on ck_out
Cdiv    ck_div 0 2.5f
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

* Static state of en low. A bank node starts at its ring node's level, which
* is where an off switch leaves it.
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
set tcorner = $temp

* Every vector is declared before the first run, so that it lives in the
* constants plot and survives the plots that each run opens.
let vsup = @vvco[dc]
let half = 0.5*vsup
let fgrid = vector(3)
let fgrid[0] = 0.26
let fgrid[1] = 0.35
let fgrid[2] = 0.44
let flo  = vector(64)*0
let fmid = vector(64)*0
let fhi  = vector(64)*0
let kvco = vector(64)*0
let code = 0
let point = 0
let vc = 0
let lvl5 = 0
let lvl4 = 0
let lvl3 = 0
let lvl2 = 0
let lvl1 = 0
let lvl0 = 0
let tstop = 0
let tstep = 0
let ta = -1
let tb = -1
let freq = 0
let error = 0
let failures = 0
let best_error = 1e12
let power_best = 0
let f_best = 0
let fmin_window = 0
let fmax_window = 0
let fdrift = vector(3)*0
let tdrift = vector(3)
let tdrift[0] = -40
let tdrift[1] = 25
let tdrift[2] = 105
let tk = 0
let kvco_min = 1e3
let kvco_max = -1e3
let step = 0
let step_min = 1e3
let step_max = -1e3
let overlap = 0
let overlap_min = 1e3
let shown = 0

* The first run has no period bound yet: band 0 at 0.26 V runs near 0.7 GHz
* at ss and near 2.3 GHz at ff, so it gets 12 ns in steps of 8 ps. Later
* runs scale the bound down by a gain of 25 %/V for the higher vctrl, and
* take 55 steps of it, which leaves at least 50 in the real cycle.
let period = 1.6n
let pest = 0

* ----------------------------------------------------------------------------
* Band sweep
* ----------------------------------------------------------------------------

let code = 0
while code < 64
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

  let point = 0
  while point < 3
    let vc = fgrid[point]
    alter vctrl dc = $&vc
    alter cctrl ic = $&vc
    let pest = period/(1 + 0.25*(vc - 0.26))
    let tstep = pest/55
    if code = 0
      if point = 0
        let tstep = 8p
      end
    end
    let tstop = 7.6*pest + 0.1n
    tran $&tstep $&tstop 0 $&tstep uic

    let ta = -1
    let tb = -1
    meas tran ta when v(ck_div)=$&half rise=3 > /dev/null
    meas tran tb when v(ck_div)=$&half rise=7 > /dev/null
    let freq = 0
    if tb > ta
      if ta > 0
        let freq = 4/(tb - ta)
        meas tran ivco avg i(vvco) from=$&ta to=$&tb > /dev/null
        let error = abs(freq - 3.9e9)
        if error < best_error
          let best_error = error
          let power_best = -1e3*ivco*vsup
          let f_best = freq
        end
      end
    end
    if freq = 0
      let failures = failures + 1
    end

    if point = 0
      let flo[code] = freq
      if freq > 0
        let period = 1.02/freq
      end
    end
    if point = 1
      let fmid[code] = freq
    end
    if point = 2
      let fhi[code] = freq
    end
    let point = point + 1
  end
  let code = code + 1
end

* ----------------------------------------------------------------------------
* Full window ends
* ----------------------------------------------------------------------------

* The run below repeats the sweep's measurement for one band and vctrl. It is
* written out twice because the control language has no procedures.
alter vband5 dc = 0
alter vband4 dc = 0
alter vband3 dc = 0
alter vband2 dc = 0
alter vband1 dc = 0
alter vband0 dc = 0
alter vctrl dc = 0.2
alter cctrl ic = 0.2
let period = 1.1/flo[0]
let tstep = period/55
let tstop = 7.6*period + 0.1n
tran $&tstep $&tstop 0 $&tstep uic
let ta = -1
let tb = -1
meas tran ta when v(ck_div)=$&half rise=3 > /dev/null
meas tran tb when v(ck_div)=$&half rise=7 > /dev/null
if tb > ta
  let fmin_window = 4/(tb - ta)
end

alter vband5 dc = $&vsup
alter vband4 dc = $&vsup
alter vband3 dc = $&vsup
alter vband2 dc = $&vsup
alter vband1 dc = $&vsup
alter vband0 dc = $&vsup
alter vctrl dc = 0.5
alter cctrl ic = 0.5
let period = 1.02/fhi[63]
let tstep = period/55
let tstop = 7.6*period + 0.1n
tran $&tstep $&tstop 0 $&tstep uic
let ta = -1
let tb = -1
meas tran ta when v(ck_div)=$&half rise=3 > /dev/null
meas tran tb when v(ck_div)=$&half rise=7 > /dev/null
if tb > ta
  let fmax_window = 4/(tb - ta)
end

* ----------------------------------------------------------------------------
* Drift over temperature, band 32 at 0.35 V
* ----------------------------------------------------------------------------

alter vband5 dc = $&vsup
alter vband4 dc = 0
alter vband3 dc = 0
alter vband2 dc = 0
alter vband1 dc = 0
alter vband0 dc = 0
alter vctrl dc = 0.35
alter cctrl ic = 0.35
let point = 0
while point < 3
  let tk = tdrift[point]
  option temp=$&tk
  * 105 C runs up to 20 % slower than the corner itself
  let period = 1.25/fmid[32]
  let tstep = period/55
  let tstop = 7.6*period + 0.1n
  tran $&tstep $&tstop 0 $&tstep uic
  let ta = -1
  let tb = -1
  meas tran ta when v(ck_div)=$&half rise=3 > /dev/null
  meas tran tb when v(ck_div)=$&half rise=7 > /dev/null
  if tb > ta
    let fdrift[point] = 4/(tb - ta)
  end
  let point = point + 1
end
option temp=$tcorner

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* A band that gave no frequency is left out here and counted in failed_runs
let code = 0
while code < 64
  if fmid[code] > 0
    let kvco[code] = 100*(fhi[code] - flo[code])/(0.18*fmid[code])
    if kvco[code] < kvco_min
      let kvco_min = kvco[code]
    end
    if kvco[code] > kvco_max
      let kvco_max = kvco[code]
    end
  end
  if code < 63
    if fmid[code+1]*fmid[code] > 0
      let step = 100*(fmid[code+1]/fmid[code] - 1)
      let overlap = 100*(fhi[code] - flo[code+1])/(fhi[code] - flo[code])
      if step < step_min
        let step_min = step
      end
      if step > step_max
        let step_max = step
      end
      if overlap < overlap_min
        let overlap_min = overlap
      end
    end
  end
  let code = code + 1
end

let fmin_ghz = flo[0]/1e9
let fmax_ghz = fhi[63]/1e9
let fmin_window_ghz = fmin_window/1e9
let fmax_window_ghz = fmax_window/1e9
let drift_pct = 0
if fdrift[1] > 0
  let drift_pct = 100*(fdrift[2] - fdrift[0])/fdrift[1]
end
let power_freq_ghz = f_best/1e9

if failures > 0
  echo "osc bench: $&failures runs gave no frequency"
end
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"
echo "fmin_window_ghz = $&fmin_window_ghz"
echo "fmax_window_ghz = $&fmax_window_ghz"
echo "overlap_pct = $&overlap_min"
echo "kvco_pct_per_v_min = $&kvco_min"
echo "kvco_pct_per_v_max = $&kvco_max"
echo "step_pct_min = $&step_min"
echo "step_pct_max = $&step_max"
echo "drift_pct = $&drift_pct"
echo "vco_power_mw = $&power_best"
echo "vco_power_freq_ghz = $&power_freq_ghz"
echo "failed_runs = $&failures"

* Band table
let flo_ghz = flo/1e9
let fmid_ghz = fmid/1e9
let fhi_ghz = fhi/1e9
let code = 0
while code < 64
  let shown = flo_ghz[code]
  echo "band_flo_ghz_$&code = $&shown"
  let shown = fmid_ghz[code]
  echo "band_fmid_ghz_$&code = $&shown"
  let shown = fhi_ghz[code]
  echo "band_fhi_ghz_$&code = $&shown"
  let code = code + 1
end
echo "osc bench complete"
.endc

.end
