ORPAL pfd bench
* ----------------------------------------------------------------------------
* pfd.sp    PFD pulse widths, gain and clear
* ----------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* ref rises every 4 ns from 1 ns. Against ref edge k, fb rises by the offset of
* case k and stays high 512 ps (two VCO cycles), as pa and pb do. Positive
* offsets have ref leading:
*   k = 0..6    +300, +50, +5, 0, -5, -50, -300 ps
*   k = 7       +3000 ps, so up is held across the low half of ref
*   k = 8       +300 ps with rst held high from 32.4 to 35.4 ns
*   k = 9       no fb edge, rst pulse at 37.6 ns clears up
*   k = 10      +50 ps after the clear
* The sources are inverted because each drives a kit inverter.

Vref ref_n 0 PULSE({vdd} 0 991p 18p 18p 1982p 4n)
Vfb  fb_n 0 PWL(0p {vdd} 1291p {vdd} 1309p 0 1794p 0 1812p {vdd} 5041p {vdd}
+ 5059p 0 5544p 0 5562p {vdd} 8996p {vdd} 9014p 0 9499p 0 9517p {vdd}
+ 12991p {vdd} 13009p 0 13494p 0 13512p {vdd} 16986p {vdd} 17004p 0 17489p 0
+ 17507p {vdd} 20941p {vdd} 20959p 0 21444p 0 21462p {vdd} 24691p {vdd}
+ 24709p 0 25194p 0 25212p {vdd} 31991p {vdd} 32009p 0 32494p 0 32512p {vdd}
+ 33291p {vdd} 33309p 0 33794p 0 33812p {vdd} 41041p {vdd} 41059p 0 41544p 0
+ 41562p {vdd})
Vrst rst_n 0 PWL(0p 0 291p 0 309p {vdd} 32391p {vdd} 32409p 0 35391p 0
+ 35409p {vdd} 37591p {vdd} 37609p 0 37791p 0 37809p {vdd})

Xdrive_ref 0 vdd ref_n ref INVx1_ASAP7_75t_R
Xdrive_fb  0 vdd fb_n  fb  INVx1_ASAP7_75t_R
Xdrive_rst 0 vdd rst_n rst INVx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Device and load
* ----------------------------------------------------------------------------
* The outputs drive the a inputs of sixteen pump cells on their own bias,
* eight selecting this detector and eight the other, as at code 8. The b
* inputs are held low through 1 kOhm. The cells share the pump's own enable
* switch and level shifters.

Xdut vdd 0 ref fb rst up dn pfd

Ven   en_in  0 {vdd}
Vlow  low_in 0 0
Vhigh hi_in  0 {vdd}
Ren   en_in  en   1k
Rlow  low_in sel0 1k
Rhigh hi_in  sel1 1k
Roff  low_in off  1k
Vout  out 0 0.35

Xbias vdd 0 en vbn vbp vmid vlo vhi bias
Xcell0  vdd 0 vbn vbp sel0 sel1 gu gd up dn off off pump cp_cell
Xcell1  vdd 0 vbn vbp sel0 sel1 gu gd up dn off off pump cp_cell
Xcell2  vdd 0 vbn vbp sel0 sel1 gu gd up dn off off pump cp_cell
Xcell3  vdd 0 vbn vbp sel0 sel1 gu gd up dn off off pump cp_cell
Xcell4  vdd 0 vbn vbp sel0 sel1 gu gd up dn off off pump cp_cell
Xcell5  vdd 0 vbn vbp sel0 sel1 gu gd up dn off off pump cp_cell
Xcell6  vdd 0 vbn vbp sel0 sel1 gu gd up dn off off pump cp_cell
Xcell7  vdd 0 vbn vbp sel0 sel1 gu gd up dn off off pump cp_cell
Xcell8  vdd 0 vbn vbp sel1 sel0 gu gd up dn off off pump cp_cell
Xcell9  vdd 0 vbn vbp sel1 sel0 gu gd up dn off off pump cp_cell
Xcell10 vdd 0 vbn vbp sel1 sel0 gu gd up dn off off pump cp_cell
Xcell11 vdd 0 vbn vbp sel1 sel0 gu gd up dn off off pump cp_cell
Xcell12 vdd 0 vbn vbp sel1 sel0 gu gd up dn off off pump cp_cell
Xcell13 vdd 0 vbn vbp sel1 sel0 gu gd up dn off off pump cp_cell
Xcell14 vdd 0 vbn vbp sel1 sel0 gu gd up dn off off pump cp_cell
Xcell15 vdd 0 vbn vbp sel1 sel0 gu gd up dn off off pump cp_cell

NE  pump en   out  0   nmos_slvt l=20n  nfin=1536
NG  vdd  pump gu   0   nmos_slvt l=20n  nfin=64
NGB gu   vbn  gs   0   nmos_rvt  l=160n nfin=1600
RGB gs   0    {1.6875k*rfac}
NH  0    pump gd   vdd pmos_slvt l=20n  nfin=64
NHB gd   vbp  hs   vdd pmos_rvt  l=160n nfin=1600
RHB vdd  hs   {1.6875k*rfac}

* Branch currents of these models carry noise near the default abstol of
* 1 pA, which stalls the time step at source edges, so abstol is 100 pA.

.options abstol=1e-10

.control
* Newton, gmin and source stepping can all diverge to NaN in the bias at ff
* and -40 C, so the operating point falls back to a transient from rest.
* rst holds the PFD clear at the start.
optran 1 1 1 100p 300n 0

* The step sits at its 2 ps ceiling throughout, so the run stops at 41.6 ns,
* 0.5 ns after the last pulse read (up after the clear).
tran 1p 41.6n 0 2p

* ----------------------------------------------------------------------------
* Pulse widths
* ----------------------------------------------------------------------------
* Every measurement starts at -1, so one that fails is counted, and so is a
* pulse that starts outside its own cycle.

let half = 0.5*v(vdd)[0]
let failures = 0
let narrowest = 1
let widest = 0
let k = 0
foreach case lead300 lead50 lead5 zero lag5 lag50 lag300 lead3000
  let start = 0.4n + 4n*k
  let stop = start + 3.8n
  let t_ref = -1
  let t_fb = -1
  let t_up = -1
  let t_dn = -1
  let w_up = -1
  let w_dn = -1
  meas tran t_ref WHEN v(ref)=$&half RISE=1 TD=$&start
  meas tran t_fb  WHEN v(fb)=$&half  RISE=1 TD=$&start
  meas tran t_up  WHEN v(up)=$&half  RISE=1 TD=$&start
  meas tran t_dn  WHEN v(dn)=$&half  RISE=1 TD=$&start
  meas tran w_up  TRIG v(up) VAL=$&half RISE=1 TD=$&start TARG v(up) VAL=$&half FALL=1 TD=$&start
  meas tran w_dn  TRIG v(dn) VAL=$&half RISE=1 TD=$&start TARG v(dn) VAL=$&half FALL=1 TD=$&start
  if (t_ref < 0) | (t_fb < 0) | (t_up < 0) | (t_dn < 0) | (w_up < 0) | (w_dn < 0)
    let failures = failures + 1
  end
  if (t_up > stop) | (t_dn > stop)
    let failures = failures + 1
  end
  if w_up < narrowest
    let narrowest = w_up
  end
  if w_dn < narrowest
    let narrowest = w_dn
  end
  let w_reset = w_dn
  if t_fb < t_ref
    let w_reset = w_up
  end
  if w_reset > widest
    let widest = w_reset
  end
  let up_ps = w_up*1e12
  let dn_ps = w_dn*1e12
  let up_$case = up_ps
  let dn_$case = dn_ps
  let lead_$case = (t_fb - t_ref)*1e12
  echo "up_width_ps_$case = $&up_ps"
  echo "dn_width_ps_$case = $&dn_ps"
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Reset delay and gain
* ----------------------------------------------------------------------------
* Offsets are taken at the PFD pins, not from the sources. The reset pulse of
* a case is the output of the later input. In lock one PFD sees fb early and
* the other sees it late, so the two reset pulses at 300 ps must match.

let reset_delay = up_zero
if dn_zero < up_zero
  let reset_delay = dn_zero
end
let net_zero = up_zero - dn_zero
let gain_near_zero = ((up_lead5 - dn_lead5) - (up_lag5 - dn_lag5))/(lead_lead5 - lead_lag5)
let gain_wide = ((up_lead300 - dn_lead300) - (up_lag300 - dn_lag300))/(lead_lead300 - lead_lag300)
let narrowest = narrowest*1e12
let widest = widest*1e12
if up_zero > widest
  let widest = up_zero
end
if dn_zero > widest
  let widest = dn_zero
end
let skew_lagging = up_lag300 - dn_lead300
echo "reset_delay_ps = $&reset_delay"
echo "narrowest_pulse_ps = $&narrowest"
echo "widest_reset_pulse_ps = $&widest"
echo "lagging_pulse_skew_ps = $&skew_lagging"
echo "net_width_ps_zero = $&net_zero"
echo "gain_near_zero = $&gain_near_zero"
echo "gain_wide = $&gain_wide"

* ----------------------------------------------------------------------------
* Clear by rst
* ----------------------------------------------------------------------------

let high_up = -1
let high_dn = -1
let t_set = -1
let t_rst = -1
let t_clear = -1
let w_after = -1
meas tran high_up MAX v(up) FROM=32.6n TO=35.4n
meas tran high_dn MAX v(dn) FROM=32.6n TO=35.4n
meas tran t_set   WHEN v(up)=$&half  RISE=1 TD=36.5n
meas tran t_rst   WHEN v(rst)=$&half RISE=1 TD=37.4n
meas tran t_clear WHEN v(up)=$&half  FALL=1 TD=37.4n
meas tran w_after TRIG v(up) VAL=$&half RISE=1 TD=40.4n TARG v(up) VAL=$&half FALL=1 TD=40.4n
if (high_up < 0) | (high_dn < 0) | (t_set < 0) | (t_rst < 0) | (t_clear < 0) | (w_after < 0)
  let failures = failures + 1
end
if (t_set > 37.2n) | (t_clear < t_rst)
  let failures = failures + 1
end
let rst_hold = 1000*high_up
if high_dn > high_up
  let rst_hold = 1000*high_dn
end
let rst_clear = (t_clear - t_rst)*1e12
let after = w_after*1e12
echo "rst_hold_max_mv = $&rst_hold"
echo "rst_clear_ps = $&rst_clear"
echo "up_width_ps_after_rst = $&after"
echo "measure_failures = $&failures"
.endc

.end
