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
* its ring node's level, and en rises at 20 ps. The ring settles for two
* cycles and at least 0.7 ns, and the frequency is the mean of the next two
* cycles. Two cycles, not one, because at 55 steps a cycle the period
* alternates by about 0.1 % from cycle to cycle.
*
* The bench runs in two passes. The survey runs all 192 points with ck_div
* loaded by a 2.5 fF stand-in for the clock inputs, at 55 steps a cycle. The
* deck is then read again with the real divider, delay cell and retimer on
* ck_div, and every run that sets a figure below is repeated with them: the
* range ends, the worst overlap pair, the bands of lowest and highest gain,
* the smallest and largest step, the power point, the full window ends and
* the drift. Every figure comes from these loaded runs. The band table is the
* survey's, and load_shift_pct gives the largest difference between a loaded
* run and its survey run.
*
* The loaded runs step at most 4 ps, and less where the devices are fast. A
* longer step can span a whole clock edge of the flops, where Newton fails
* under the kit's gate-tunnelling model and the run stops on a collapsed
* step. The ring period scales with cfac but the edges of the flops do not,
* so the ceiling is the period of band 0 at 0.26 V divided by cfac and by
* 212.5 (2.5 ps at ff, 3.7 ps at tt, 4 ps at ss). The margin is small: at ff
* with cfac at 1.2, one of 19 loaded runs still stopped at 2.7 ps. ngspice
* reports such a stop on the first node of the deck that has not converged
* (vctrl or a node of Xen), not on the flop that failed.
*
* Figures
*   kvco_pct_per_v   (f(0.44) - f(0.26)) / (0.18 V * f(0.35)), lowest and
*                    highest band of the survey
*   step_pct         f(k+1) / f(k) - 1 at 0.35 V, smallest and largest pair
*                    of the survey
*   overlap_pct      (f_k(0.44) - f_k+1(0.26)) / (f_k(0.44) - f_k(0.26)),
*                    worst pair of the survey
*   overlap_band     k of that pair
*   drift_pct        (f(105 C) - f(-40 C)) / f(25 C), band 32 at 0.35 V. It
*                    is negative: hot is slow, since the threshold does not
*                    move with temperature in these models.
*   vco_power_mw     ring supply at the survey point nearest 3.9 GHz
*   load_shift_pct   largest |f(loaded) / f(survey) - 1| over the repeats
*   loaded_runs      runs repeated on the real load
*   loaded_step_ps   step ceiling of the loaded runs
*   failed_runs      runs of either pass that gave no frequency
*   cpu_minutes      ngspice's analysis time over both passes, from rusage

* Clock load on ck_div: 0 for the stand-in, 1 for the real stages
.param load = 0
.csparam cfac_value = {cfac}

* ----------------------------------------------------------------------------
* Supplies and control
* ----------------------------------------------------------------------------

Vvco    vdd_vco   0 {vdd}
Vbuf    vdd_buf   0 {vdd}
Vload   vdd_load  0 {vdd}
Vbench  vdd_bench 0 {vdd}

* vctrl through the filter resistor, with C2 on the node
Vctrl   vctrl_src 0 0.35
Rctrl   vctrl_src vctrl {3.5k*rfac}
Cctrl   vctrl     0     {3.3p*cfac} ic=0.35

* en through a kit buffer, and the band code inverted through the two-device
* kit inverters, as in the core
Ven     en_src 0 PWL(0 0 20p 0 40p {vdd})
Xen     0 vdd_bench en_src en BUFx2_ASAP7_75t_R
Vband5  lband_n5 0 {vdd}
Vband4  lband_n4 0 {vdd}
Vband3  lband_n3 0 {vdd}
Vband2  lband_n2 0 {vdd}
Vband1  lband_n1 0 {vdd}
Vband0  lband_n0 0 {vdd}
Xband5  0 vdd_bench lband_n5 band5 INVxp67_ASAP7_75t_R
Xband4  0 vdd_bench lband_n4 band4 INVxp67_ASAP7_75t_R
Xband3  0 vdd_bench lband_n3 band3 INVxp67_ASAP7_75t_R
Xband2  0 vdd_bench lband_n2 band2 INVxp67_ASAP7_75t_R
Xband1  0 vdd_bench lband_n1 band1 INVxp67_ASAP7_75t_R
Xband0  0 vdd_bench lband_n0 band0 INVxp67_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Oscillator, buffer and clock loads
* ----------------------------------------------------------------------------

Xvco    vdd_vco 0 en vctrl band5 band4 band3 band2 band1 band0 osc vco
Xclkbuf vdd_buf 0 osc ck_div ck_out clkbuf

* The divider counts at nint = 15 with carry and rst low. The retimer takes
* div and dly straight, as the swap mux passes them with swap low.
.if (load == 1)
Xdivider vdd_load 0 ck_div 0 vdd_load vdd_load vdd_load vdd_load 0 div divider
Xdelay   vdd_load 0 ck_div div dly delay_cell
Xretime  vdd_load 0 ck_div div dly pa pb retimer
.else
Cdiv     ck_div 0 2.5f
.endif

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
save ck_div vvco#branch

* Every vector is declared before the first run, so that it lives in the
* constants plot and survives both the plots that each run opens and the
* reset between the passes.
let vsup = @vvco[dc]
let half = 0.5*vsup
let fgrid = vector(3)
let fgrid[0] = 0.26
let fgrid[1] = 0.35
let fgrid[2] = 0.44
let tdrift = vector(3)
let tdrift[0] = -40
let tdrift[1] = 25
let tdrift[2] = 105

* Survey and loaded frequencies by run, 3*band + point, then the three drift
* runs and the two window ends
let fsurvey = vector(197)*0
let floaded = vector(197)*0
let psurvey = vector(197)*0
let ploaded = vector(197)*0
let wanted  = vector(197)*0
let flo  = vector(64)*0
let fmid = vector(64)*0
let fhi  = vector(64)*0
let kvco = vector(64)*0

let task_slot  = vector(240)*0
let task_code  = vector(240)*0
let task_vc    = vector(240)*0
let task_temp  = vector(240)*0
let task_bound = vector(240)*0
let ntask = 192
let task = 0
let slot = 0
let code = 0
let point = 0
let loaded = 0
let ceiling = 4p
let vc = 0
let tk = 0
let lvl5 = 0
let lvl4 = 0
let lvl3 = 0
let lvl2 = 0
let lvl1 = 0
let lvl0 = 0
let tsettle = 0.7n
let tdelay = 0
let tstop = 0
let tstep = 0
let pest = 0
let ta = -1
let tb = -1
let freq = 0
let ivco = 0
let power = 0
let failures = 0
let error = 0
let best_error = 1e12
let best_slot = 0
let k_overlap = 0
let k_kvco_min = 0
let k_kvco_max = 0
let k_step_min = 0
let k_step_max = 0
let kvco_min = 1e3
let kvco_max = -1e3
let step = 0
let step_min = 1e3
let step_max = -1e3
let overlap = 0
let overlap_min = 1e3
let shift = 0
let shift_max = 0
let shown = 0

* The survey's first run has no period bound yet: band 0 at 0.26 V runs near
* 0.7 GHz at ss and near 2.3 GHz at ff, so it is bounded by 1.6 ns and takes
* steps of 8 ps. Each band is bounded by the band below it at 0.26 V, which is
* always slower, scaled down by a gain of 25 %/V for the higher vctrl.
let period = 1.6n

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

* The survey's 192 runs come first. When they are done, the loaded runs are
* appended to the same list and the deck is read again with the load.
let task = 0
while task < 192
  let task_slot[task] = task
  let task_code[task] = floor(task/3)
  let task_vc[task] = fgrid[task - 3*floor(task/3)]
  let task_temp[task] = $tcorner
  let task = task + 1
end

let task = 0
while task < ntask
  * band code, vctrl and temperature
  let slot = task_slot[task]
  let code = task_code[task]
  let vc = task_vc[task]
  let tk = task_temp[task]
  let lvl5 = vsup*(1 - floor(code/32) + 2*floor(code/64))
  let lvl4 = vsup*(1 - floor(code/16) + 2*floor(code/32))
  let lvl3 = vsup*(1 - floor(code/8) + 2*floor(code/16))
  let lvl2 = vsup*(1 - floor(code/4) + 2*floor(code/8))
  let lvl1 = vsup*(1 - floor(code/2) + 2*floor(code/4))
  let lvl0 = vsup*(1 - code + 2*floor(code/2))
  alter vband5 dc = $&lvl5
  alter vband4 dc = $&lvl4
  alter vband3 dc = $&lvl3
  alter vband2 dc = $&lvl2
  alter vband1 dc = $&lvl1
  alter vband0 dc = $&lvl0
  alter vctrl dc = $&vc
  alter cctrl ic = $&vc
  option temp=$&tk

  * step and length
  if loaded = 0
    let pest = period/(1 + 0.25*(vc - 0.26))
    let tstep = pest/55
    if task = 0
      let tstep = 8p
    end
  else
    let pest = task_bound[task]
    let tstep = pest/55
    if tstep > ceiling
      let tstep = ceiling
    end
  end
  let tdelay = tsettle
  if 2*pest > tdelay
    let tdelay = 2*pest
  end
  let tstop = tdelay + 3.2*pest
  tran $&tstep $&tstop 0 $&tstep uic

  * frequency and ring power over two cycles once settled
  let ta = -1
  let tb = -1
  meas tran ta when v(ck_div)=$&half rise=1 td=$&tdelay > /dev/null
  meas tran tb when v(ck_div)=$&half rise=3 td=$&tdelay > /dev/null
  let freq = 0
  let power = 0
  if tb > ta
    if ta > 0
      let freq = 2/(tb - ta)
      meas tran ivco avg i(vvco) from=$&ta to=$&tb > /dev/null
      let power = -1e3*ivco*vsup
    end
  end
  if freq = 0
    let failures = failures + 1
  end
  destroy all

  * survey, or loaded run against its survey run
  if loaded = 0
    let fsurvey[slot] = freq
    let psurvey[slot] = power
    if freq > 0
      let error = abs(freq - 3.9e9)
      if error < best_error
        let best_error = error
        let best_slot = slot
      end
    end
    if slot - 3*floor(slot/3) = 0
      if freq > 0
        let period = 1.02/freq
      end
    end
  else
    let floaded[slot] = freq
    let ploaded[slot] = power
    if slot < 192
      if freq*fsurvey[slot] > 0
        let shift = 100*abs(freq/fsurvey[slot] - 1)
        if shift > shift_max
          let shift_max = shift
        end
      end
    end
  end
  let task = task + 1

  * choice of the loaded runs, once the survey is done
  if task = 192
    let code = 0
    while code < 64
      let flo[code]  = fsurvey[3*code]
      let fmid[code] = fsurvey[3*code + 1]
      let fhi[code]  = fsurvey[3*code + 2]
      let code = code + 1
    end

    let code = 0
    while code < 64
      if fmid[code] > 0
        let kvco[code] = 100*(fhi[code] - flo[code])/(0.18*fmid[code])
        if kvco[code] < kvco_min
          let kvco_min = kvco[code]
          let k_kvco_min = code
        end
        if kvco[code] > kvco_max
          let kvco_max = kvco[code]
          let k_kvco_max = code
        end
      end
      if code < 63
        if fmid[code+1]*fmid[code] > 0
          let step = 100*(fmid[code+1]/fmid[code] - 1)
          if step < step_min
            let step_min = step
            let k_step_min = code
          end
          if step > step_max
            let step_max = step
            let k_step_max = code
          end
        end
        if flo[code]*fhi[code]*flo[code+1] > 0
          let overlap = 100*(fhi[code] - flo[code+1])/(fhi[code] - flo[code])
          if overlap < overlap_min
            let overlap_min = overlap
            let k_overlap = code
          end
        end
      end
      let code = code + 1
    end

    let wanted[0] = 1
    let wanted[191] = 1
    let wanted[3*k_overlap] = 1
    let wanted[3*k_overlap + 2] = 1
    let wanted[3*k_overlap + 3] = 1
    let wanted[3*k_kvco_min] = 1
    let wanted[3*k_kvco_min + 1] = 1
    let wanted[3*k_kvco_min + 2] = 1
    let wanted[3*k_kvco_max] = 1
    let wanted[3*k_kvco_max + 1] = 1
    let wanted[3*k_kvco_max + 2] = 1
    let wanted[3*k_step_min + 1] = 1
    let wanted[3*k_step_min + 4] = 1
    let wanted[3*k_step_max + 1] = 1
    let wanted[3*k_step_max + 4] = 1
    let wanted[best_slot] = 1

    let slot = 0
    while slot < 192
      if wanted[slot]*fsurvey[slot] > 0
        let task_slot[ntask] = slot
        let task_code[ntask] = floor(slot/3)
        let task_vc[ntask] = fgrid[slot - 3*floor(slot/3)]
        let task_temp[ntask] = $tcorner
        let task_bound[ntask] = 1.02/fsurvey[slot]
        let ntask = ntask + 1
      end
      let slot = slot + 1
    end

    * 105 C runs up to 20 % slower than the corner itself
    let point = 0
    while point < 3
      if fmid[32] > 0
        let task_slot[ntask] = 192 + point
        let task_code[ntask] = 32
        let task_vc[ntask] = 0.35
        let task_temp[ntask] = tdrift[point]
        let task_bound[ntask] = 1.25/fmid[32]
        let ntask = ntask + 1
      end
      let point = point + 1
    end

    if flo[0] > 0
      let task_slot[ntask] = 195
      let task_code[ntask] = 0
      let task_vc[ntask] = 0.2
      let task_temp[ntask] = $tcorner
      let task_bound[ntask] = 1.1/flo[0]
      let ntask = ntask + 1
    end
    if fhi[63] > 0
      let task_slot[ntask] = 196
      let task_code[ntask] = 63
      let task_vc[ntask] = 0.5
      let task_temp[ntask] = $tcorner
      let task_bound[ntask] = 1.02/fhi[63]
      let ntask = ntask + 1
    end

    if flo[0] > 0
      if 1/(212.5*cfac_value*flo[0]) < ceiling
        let ceiling = 1/(212.5*cfac_value*flo[0])
      end
    end

    * The analysis time is kept before the reset, which clears it
    rusage time > osc_cost.txt
    alterparam load = 1
    reset
    let loaded = 1
  end
end
option temp=$tcorner
rusage time >> osc_cost.txt

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* A figure is printed only when every run it needs gave a frequency, so that
* a failed run fails its row rather than reading 0.
compose cost values `cut -d "=" -f 2 osc_cost.txt`
let cpu_minutes = mean(cost)*length(cost)/60
let loaded_runs = ntask - 192
let loaded_step_ps = ceiling*1e12

if failures > 0
  echo "osc bench: $&failures runs gave no frequency"
end

if floaded[0] > 0
  let fmin_ghz = floaded[0]/1e9
  echo "fmin_ghz = $&fmin_ghz"
end
if floaded[191] > 0
  let fmax_ghz = floaded[191]/1e9
  echo "fmax_ghz = $&fmax_ghz"
end
if floaded[195] > 0
  let fmin_window_ghz = floaded[195]/1e9
  echo "fmin_window_ghz = $&fmin_window_ghz"
end
if floaded[196] > 0
  let fmax_window_ghz = floaded[196]/1e9
  echo "fmax_window_ghz = $&fmax_window_ghz"
end

let slot = 3*k_overlap
if floaded[slot]*floaded[slot + 2]*floaded[slot + 3] > 0
  let overlap_pct = 100*(floaded[slot + 2] - floaded[slot + 3])/(floaded[slot + 2] - floaded[slot])
  echo "overlap_pct = $&overlap_pct"
  echo "overlap_band = $&k_overlap"
end

let slot = 3*k_kvco_min
if floaded[slot]*floaded[slot + 1]*floaded[slot + 2] > 0
  let kvco_pct_per_v_min = 100*(floaded[slot + 2] - floaded[slot])/(0.18*floaded[slot + 1])
  echo "kvco_pct_per_v_min = $&kvco_pct_per_v_min"
end
let slot = 3*k_kvco_max
if floaded[slot]*floaded[slot + 1]*floaded[slot + 2] > 0
  let kvco_pct_per_v_max = 100*(floaded[slot + 2] - floaded[slot])/(0.18*floaded[slot + 1])
  echo "kvco_pct_per_v_max = $&kvco_pct_per_v_max"
end

let slot = 3*k_step_min + 1
if floaded[slot]*floaded[slot + 3] > 0
  let step_pct_min = 100*(floaded[slot + 3]/floaded[slot] - 1)
  echo "step_pct_min = $&step_pct_min"
end
let slot = 3*k_step_max + 1
if floaded[slot]*floaded[slot + 3] > 0
  let step_pct_max = 100*(floaded[slot + 3]/floaded[slot] - 1)
  echo "step_pct_max = $&step_pct_max"
end

if floaded[192]*floaded[193]*floaded[194] > 0
  let drift_pct = 100*(floaded[194] - floaded[192])/floaded[193]
  echo "drift_pct = $&drift_pct"
end

if floaded[best_slot] > 0
  let vco_power_mw = ploaded[best_slot]
  let vco_power_freq_ghz = floaded[best_slot]/1e9
  echo "vco_power_mw = $&vco_power_mw"
  echo "vco_power_freq_ghz = $&vco_power_freq_ghz"
end

echo "load_shift_pct = $&shift_max"
echo "loaded_runs = $&loaded_runs"
echo "loaded_step_ps = $&loaded_step_ps"
echo "failed_runs = $&failures"
echo "cpu_minutes = $&cpu_minutes"

* Survey band table
let code = 0
while code < 64
  let shown = flo[code]/1e9
  echo "band_flo_ghz_$&code = $&shown"
  let shown = fmid[code]/1e9
  echo "band_fmid_ghz_$&code = $&shown"
  let shown = fhi[code]/1e9
  echo "band_fhi_ghz_$&code = $&shown"
  let code = code + 1
end
echo "osc bench complete"
.endc

.end
