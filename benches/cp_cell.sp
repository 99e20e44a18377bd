ORPAL cp_cell bench
* ----------------------------------------------------------------------------
* cp_cell.sp    Unit cell charge, up and down match, DAC gain
* ----------------------------------------------------------------------------

.param tvco=256.41p

Vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* ref rises at 7, 11, 15, 19, 23 and 27 ns. Against each edge pa leads and
* pb lags by the widths below, and each stays high two VCO cycles, as in the
* loop. The sources are inverted because each drives a kit inverter. A zero
* width leaves only the reset pulse on both outputs of that detector.
*
*   cycle       1      2      3      4      5      6
*   pa lead   0      0.10   0.60   1.10   1.60   2.20   Tvco
*   pb lag    2.20   1.60   1.10   0.60   0.10   0      Tvco

Vref ref_n 0 PWL(0p {vdd} 6991.0p {vdd} 7009.0p 0 8991.0p 0 9009.0p {vdd}
+ 10991.0p {vdd} 11009.0p 0 12991.0p 0 13009.0p {vdd} 14991.0p {vdd}
+ 15009.0p 0 16991.0p 0 17009.0p {vdd} 18991.0p {vdd} 19009.0p 0 20991.0p 0
+ 21009.0p {vdd} 22991.0p {vdd} 23009.0p 0 24991.0p 0 25009.0p {vdd}
+ 26991.0p {vdd} 27009.0p 0 28991.0p 0 29009.0p {vdd})
Vpa  pa_n  0 PWL(0p {vdd} 6991.0p {vdd} 7009.0p 0 7503.8p 0 7521.8p {vdd}
+ 10965.4p {vdd} 10983.4p 0 11478.2p 0 11496.2p {vdd} 14837.2p {vdd}
+ 14855.2p 0 15350.0p 0 15368.0p {vdd} 18708.9p {vdd} 18726.9p 0 19221.8p 0
+ 19239.8p {vdd} 22580.7p {vdd} 22598.7p 0 23093.6p 0 23111.6p {vdd}
+ 26426.9p {vdd} 26444.9p 0 26939.7p 0 26957.7p {vdd})
Vpb  pb_n  0 PWL(0p {vdd} 7555.1p {vdd} 7573.1p 0 8067.9p 0 8085.9p {vdd}
+ 11401.3p {vdd} 11419.3p 0 11914.1p 0 11932.1p {vdd} 15273.1p {vdd}
+ 15291.1p 0 15785.9p 0 15803.9p {vdd} 19144.8p {vdd} 19162.8p 0 19657.7p 0
+ 19675.7p {vdd} 23016.6p {vdd} 23034.6p 0 23529.5p 0 23547.5p {vdd}
+ 26991.0p {vdd} 27009.0p 0 27503.8p 0 27521.8p {vdd})
Vrst rst_n 0 PWL(0p 0 491p 0 509p {vdd})

Xdrive_ref 0 vdd ref_n ref INVx1_ASAP7_75t_R
Xdrive_pa  0 vdd pa_n  pa  INVx1_ASAP7_75t_R
Xdrive_pb  0 vdd pb_n  pb  INVx1_ASAP7_75t_R
Xdrive_rst 0 vdd rst_n rst INVx1_ASAP7_75t_R

* static levels through 1 kOhm, as from a logic output
Ven   en_in  0 {vdd}
Vlow  low_in 0 0
Vhigh hi_in  0 {vdd}
Ren   en_in  en   1k
Rlow  low_in sel0 1k
Rhigh hi_in  sel1 1k

* ----------------------------------------------------------------------------
* Bias, detectors and sixteen cells
* ----------------------------------------------------------------------------
* The cells are split eight and eight as at code 8. A pair of cells under
* test, one on each path, sits at each of three control levels on its own
* source, and the other ten share one source at mid-window.

Xbias vdd 0 en vbn vbp vmid vlo vhi bias
Xpfd_a vdd 0 ref pa rst up_a dn_a pfd
Xpfd_b vdd 0 ref pb rst up_b dn_b pfd

Xa25 vdd 0 vbn vbp sel0 sel1 gu25 gd25 up_a dn_a up_b dn_b p25a cp_cell
Xb25 vdd 0 vbn vbp sel1 sel0 gu25 gd25 up_a dn_a up_b dn_b p25b cp_cell
Xa35 vdd 0 vbn vbp sel0 sel1 gu35 gd35 up_a dn_a up_b dn_b p35a cp_cell
Xb35 vdd 0 vbn vbp sel1 sel0 gu35 gd35 up_a dn_a up_b dn_b p35b cp_cell
Xa45 vdd 0 vbn vbp sel0 sel1 gu45 gd45 up_a dn_a up_b dn_b p45a cp_cell
Xb45 vdd 0 vbn vbp sel1 sel0 gu45 gd45 up_a dn_a up_b dn_b p45b cp_cell
Xla1 vdd 0 vbn vbp sel0 sel1 guload gdload up_a dn_a up_b dn_b pload cp_cell
Xla2 vdd 0 vbn vbp sel0 sel1 guload gdload up_a dn_a up_b dn_b pload cp_cell
Xla3 vdd 0 vbn vbp sel0 sel1 guload gdload up_a dn_a up_b dn_b pload cp_cell
Xla4 vdd 0 vbn vbp sel0 sel1 guload gdload up_a dn_a up_b dn_b pload cp_cell
Xla5 vdd 0 vbn vbp sel0 sel1 guload gdload up_a dn_a up_b dn_b pload cp_cell
Xlb1 vdd 0 vbn vbp sel1 sel0 guload gdload up_a dn_a up_b dn_b pload cp_cell
Xlb2 vdd 0 vbn vbp sel1 sel0 guload gdload up_a dn_a up_b dn_b pload cp_cell
Xlb3 vdd 0 vbn vbp sel1 sel0 guload gdload up_a dn_a up_b dn_b pload cp_cell
Xlb4 vdd 0 vbn vbp sel1 sel0 guload gdload up_a dn_a up_b dn_b pload cp_cell
Xlb5 vdd 0 vbn vbp sel1 sel0 guload gdload up_a dn_a up_b dn_b pload cp_cell

* ----------------------------------------------------------------------------
* Pump-level switches and level shifters
* ----------------------------------------------------------------------------
* The pump's enable switch and level shifters are copied here scaled to the
* cells they serve. Each cell under test has its own one-cell enable switch,
* so its charge is read alone on its own source. The pair at each control
* level shares a two-cell level shifter, driven from the a cell's pump node,
* so a dump switching on one path kicks the other's gate level as in the
* pump. The ten load cells share one pump node, switch and shifter.

NE25a  p25a  en   o25a  0   nmos_slvt l=20n  nfin=96
NE25b  p25b  en   o25b  0   nmos_slvt l=20n  nfin=96
NE35a  p35a  en   o35a  0   nmos_slvt l=20n  nfin=96
NE35b  p35b  en   o35b  0   nmos_slvt l=20n  nfin=96
NE45a  p45a  en   o45a  0   nmos_slvt l=20n  nfin=96
NE45b  p45b  en   o45b  0   nmos_slvt l=20n  nfin=96
NEload pload en   oload 0   nmos_slvt l=20n  nfin=960

NG25    vdd    p25a  gu25   0   nmos_slvt l=20n  nfin=8
NGB25   gu25   vbn   gs25   0   nmos_rvt  l=160n nfin=200
RGB25   gs25   0     {13.5k*rfac}
NH25    0      p25a  gd25   vdd pmos_slvt l=20n  nfin=8
NHB25   gd25   vbp   hs25   vdd pmos_rvt  l=160n nfin=200
RHB25   vdd    hs25  {13.5k*rfac}
NG35    vdd    p35a  gu35   0   nmos_slvt l=20n  nfin=8
NGB35   gu35   vbn   gs35   0   nmos_rvt  l=160n nfin=200
RGB35   gs35   0     {13.5k*rfac}
NH35    0      p35a  gd35   vdd pmos_slvt l=20n  nfin=8
NHB35   gd35   vbp   hs35   vdd pmos_rvt  l=160n nfin=200
RHB35   vdd    hs35  {13.5k*rfac}
NG45    vdd    p45a  gu45   0   nmos_slvt l=20n  nfin=8
NGB45   gu45   vbn   gs45   0   nmos_rvt  l=160n nfin=200
RGB45   gs45   0     {13.5k*rfac}
NH45    0      p45a  gd45   vdd pmos_slvt l=20n  nfin=8
NHB45   gd45   vbp   hs45   vdd pmos_rvt  l=160n nfin=200
RHB45   vdd    hs45  {13.5k*rfac}
NGload  vdd    pload guload 0   nmos_slvt l=20n  nfin=40
NGBload guload vbn   gsload 0   nmos_rvt  l=160n nfin=1000
RGBload gsload 0     {2.7k*rfac}
NHload  0      pload gdload vdd pmos_slvt l=20n  nfin=40
NHBload gdload vbp   hsload vdd pmos_rvt  l=160n nfin=1000
RHBload vdd    hsload {2.7k*rfac}

Vo25a o25a  0 0.25
Vo25b o25b  0 0.25
Vo35a o35a  0 0.35
Vo35b o35b  0 0.35
Vo45a o45a  0 0.45
Vo45b o45b  0 0.45
Voload oload 0 0.35

.options abstol=1e-10

.control
set noaskquit
let failures = 0
let tvco = 256.41e-12

* ----------------------------------------------------------------------------
* Pulse charge
* ----------------------------------------------------------------------------
* The operating point falls back to a transient from rest if Newton, gmin
* and source stepping all fail, which they do at ff and -40 C in the bias.

optran 1 1 1 100p 300n 0
tran 2p 29.6n 0 2p
let half = 0.5*v(vdd)[0]

* Widths are taken at the PFD pins. The reset pulses are up_a and dn_b,
* which follow the later input of each detector in every cycle.
let cycles = 6
let lead = vector(cycles)
let lag = vector(cycles)
let reset = vector(2*cycles)
let k = 0
while k < cycles
  let from = 6e-9 + 4e-9*k
  let t_ref = -1
  let t_pa = -1
  let t_pb = -1
  let w_up = -1
  let w_dn = -1
  meas tran t_ref WHEN v(ref)=$&half RISE=1 TD=$&from
  meas tran t_pa  WHEN v(pa)=$&half  RISE=1 TD=$&from
  meas tran t_pb  WHEN v(pb)=$&half  RISE=1 TD=$&from
  meas tran w_up TRIG v(up_a) VAL=$&half RISE=1 TD=$&from TARG v(up_a) VAL=$&half FALL=1 TD=$&from
  meas tran w_dn TRIG v(dn_b) VAL=$&half RISE=1 TD=$&from TARG v(dn_b) VAL=$&half FALL=1 TD=$&from
  if (t_ref < 0) | (t_pa < 0) | (t_pb < 0) | (w_up <= 0) | (w_dn <= 0)
    let failures = failures + 1
  end
  let lead[k] = t_ref - t_pa
  let lag[k] = t_pb - t_ref
  let reset[2*k] = w_up
  let reset[2*k + 1] = w_dn
  let k = k + 1
end
let reset_min_ps = 1e12*vecmin(reset)
let reset_max_ps = 1e12*vecmax(reset)
echo "reset_pulse_min_ps = $&reset_min_ps"
echo "reset_pulse_max_ps = $&reset_max_ps"

* Each cycle's charge is taken over 4 ns around its ref edge, less that of
* an idle window before the first edge. The charge is read off the running
* trapezoid integral of the source current, which is the charge that the
* trapezoidal integrator conserves. INTEG applies Simpson's rule over runs of
* equal steps, which erred by up to 0.018 fC in a cycle's window and moved
* the DAC gain by 1.1 % (ORPAL design failures, 4.30). The run ends 0.1 ns
* past the last window, because FIND fails on the final time point. A failed
* FIND keeps its old value, so each sample starts at 1 C and is tested.
let bounds = cycles + 2
foreach level 25 35 45
  let charge_a = integ(i(vo{$level}a))
  let charge_b = integ(i(vo{$level}b))
  let edge_a = vector(bounds)
  let edge_b = vector(bounds)
  let k = 0
  while k < bounds
    let at = 1.5e-9 + 4e-9*k
    let sample_a = 1
    let sample_b = 1
    meas tran sample_a FIND charge_a AT=$&at
    meas tran sample_b FIND charge_b AT=$&at
    if (abs(sample_a) > 1e-12) | (abs(sample_b) > 1e-12)
      let failures = failures + 1
    end
    let edge_a[k] = sample_a
    let edge_b[k] = sample_b
    let k = k + 1
  end
  let q_idle_a = edge_a[1] - edge_a[0]
  let q_idle_b = edge_b[1] - edge_b[0]
  let qa_$level = vector(cycles)
  let qb_$level = vector(cycles)
  let k = 0
  while k < cycles
    let qa_{$level}[k] = edge_a[k + 2] - edge_a[k + 1] - q_idle_a
    let qb_{$level}[k] = edge_b[k + 2] - edge_b[k + 1] - q_idle_b
    let k = k + 1
  end
end

* ----------------------------------------------------------------------------
* Currents, fixed charge and DAC gain at each level
* ----------------------------------------------------------------------------
* A line fitted to each path's charge against width gives the pulse current
* and the fixed charge, counted positive when it adds to the pulse. The
* balance (16 - m) Qa(x) + m Qb(2 Tvco - x) = 0 is solved for the early phase's advance x at
* codes 4 to 12 on the measured charges, joined by straight lines, by Newton
* steps from the solution on the fitted lines. The DAC gain is the slope of x
* against m over Tvco/8, and the bow is the widest departure from that line
* in codes.

let codes = vector(9) + 4
let code_mean = mean(codes)
let worst_match = 0
let worst_gain = 1
let worst_bow = 0
let worst_fixed_up = 0
let worst_fixed_dn = 0
let lead_mean = mean(lead)
let lag_mean = mean(lag)
let lead_var = mean((lead - lead_mean)^2)
let lag_var = mean((lag - lag_mean)^2)

foreach level 25 35 45
  let qa = qa_{$level}
  let qb = qb_{$level}
  let i_dn = -mean((lead - lead_mean)*(qa - mean(qa)))/lead_var
  let i_up = mean((lag - lag_mean)*(qb - mean(qb)))/lag_var
  let fixed_dn = -(mean(qa) + i_dn*lead_mean)
  let fixed_up = mean(qb) - i_up*lag_mean
  let match = 200*(i_up - i_dn)/(i_up + i_dn)

  let balance = vector(9)
  let j = 0
  while j < 9
    let m = codes[j]
    let x = (m*(2*tvco*i_up + fixed_up) - (16 - m)*fixed_dn)/((16 - m)*i_dn + m*i_up)
    let step = 0
    while step < 4
      let y = 2*tvco - x
      let seg = 0
      while (seg < cycles - 2) & (x > lead[seg + 1])
        let seg = seg + 1
      end
      let slope_a = (qa[seg + 1] - qa[seg])/(lead[seg + 1] - lead[seg])
      let charge_a = qa[seg] + slope_a*(x - lead[seg])
      let seg = 0
      while (seg < cycles - 2) & (y < lag[seg + 1])
        let seg = seg + 1
      end
      let slope_b = (qb[seg + 1] - qb[seg])/(lag[seg + 1] - lag[seg])
      let charge_b = qb[seg] + slope_b*(y - lag[seg])
      let residue = (16 - m)*charge_a + m*charge_b
      let x = x - residue/((16 - m)*slope_a - m*slope_b)
      let step = step + 1
    end
    if (abs(residue) > 1e-21) | (x < lead[0]) | (x > lead[cycles - 1])
      let failures = failures + 1
    end
    let balance[j] = x
    let j = j + 1
  end
  let slope = mean((codes - code_mean)*(balance - mean(balance)))/mean((codes - code_mean)^2)
  let line = mean(balance) + slope*(codes - code_mean)
  let gain = slope/(tvco/8)
  let bow = 100*vecmax(abs(balance - line))/(tvco/8)

  let i_up_ua = 1e6*i_up
  let i_dn_ua = 1e6*i_dn
  let fixed_up_fc = 1e15*fixed_up
  let fixed_dn_fc = 1e15*fixed_dn
  echo "i_up_{$level}_ua = $&i_up_ua"
  echo "i_dn_{$level}_ua = $&i_dn_ua"
  echo "up_down_{$level}_pct = $&match"
  echo "charge_fixed_up_{$level}_fc = $&fixed_up_fc"
  echo "charge_fixed_dn_{$level}_fc = $&fixed_dn_fc"
  echo "dac_gain_{$level} = $&gain"
  echo "dac_bow_{$level}_pct = $&bow"
  if abs(match) > abs(worst_match)
    let worst_match = match
  end
  if abs(gain - 1) > abs(worst_gain - 1)
    let worst_gain = gain
  end
  if bow > worst_bow
    let worst_bow = bow
  end
  if abs(fixed_up_fc) > abs(worst_fixed_up)
    let worst_fixed_up = fixed_up_fc
  end
  if abs(fixed_dn_fc) > abs(worst_fixed_dn)
    let worst_fixed_dn = fixed_dn_fc
  end
end
echo "up_down_pct = $&worst_match"
echo "charge_fixed_up_fc = $&worst_fixed_up"
echo "charge_fixed_dn_fc = $&worst_fixed_dn"
echo "dac_gain = $&worst_gain"
echo "dac_bow_pct = $&worst_bow"
echo "measure_failures = $&failures"
.endc

.end
