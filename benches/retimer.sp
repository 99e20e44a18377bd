ORPAL retimer bench
* ----------------------------------------------------------------------------
* retimer.sp    clock-to-Q and skew of the retiming flops
* ----------------------------------------------------------------------------

* This bench answers design review R7. Both flops share one clock net and
* carry identical loads (a PFD fb input and a lock-window tap each), so any
* skew printed here comes from the flops alone.

.param tvco=256.41p
.param tref={16*tvco}

Vdd vdd 0 {vdd}

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* ck runs at 3.9 GHz. da rises 60 ps after ck edge 1 of every 16, as the
* divider and mux deliver it, and stays high two cycles. db is the same two
* cycles later. ref rises one cycle after pa and one before pb, as in lock at
* m = 8. rst holds both PFDs clear through the first period, whose flop
* outputs can glitch while the run starts. The sources are inverted because
* each drives a kit inverter.

Vck  ck_n  0 PULSE({vdd} 0 {tvco-9p} 18p 18p {tvco/2-18p} {tvco})
Vda  da_n  0 PULSE({vdd} 0 {tvco+51p} 18p 18p {2*tvco-18p} {tref})
Vdb  db_n  0 PULSE({vdd} 0 {3*tvco+51p} 18p 18p {2*tvco-18p} {tref})
Vref ref_n 0 PULSE({vdd} 0 {3*tvco-9p} 18p 18p {tref/2-18p} {tref})
Vrst rst_n 0 PWL(0 0 1791p 0 1809p {vdd})

Xdrive_ck  0 vdd ck_n  ck  INVx1_ASAP7_75t_R
Xdrive_da  0 vdd da_n  da  INVx1_ASAP7_75t_R
Xdrive_db  0 vdd db_n  db  INVx1_ASAP7_75t_R
Xdrive_ref 0 vdd ref_n ref INVx1_ASAP7_75t_R
Xdrive_rst 0 vdd rst_n rst INVx1_ASAP7_75t_R

* ----------------------------------------------------------------------------
* Device and loads
* ----------------------------------------------------------------------------
* The lock-window tap is taken as one kit inverter input on each output. The
* detectors drive sixteen pump cells on their own bias, split eight and
* eight between them as at code 8, with the pump's own enable switch and
* level shifters, as in the loop.

Xdut vdd 0 ck da db pa pb retimer

Xpfd_a vdd 0 ref pa rst up_a dn_a pfd
Xpfd_b vdd 0 ref pb rst up_b dn_b pfd

Ven   en_in  0 {vdd}
Vlow  low_in 0 0
Vhigh hi_in  0 {vdd}
Ren   en_in  en   1k
Rlow  low_in sel0 1k
Rhigh hi_in  sel1 1k
Vout  out 0 0.35

Xbias vdd 0 en vbn vbp vmid vlo vhi bias
Xcell0  vdd 0 vbn vbp sel0 sel1 gu gd up_a dn_a up_b dn_b pump cp_cell
Xcell1  vdd 0 vbn vbp sel0 sel1 gu gd up_a dn_a up_b dn_b pump cp_cell
Xcell2  vdd 0 vbn vbp sel0 sel1 gu gd up_a dn_a up_b dn_b pump cp_cell
Xcell3  vdd 0 vbn vbp sel0 sel1 gu gd up_a dn_a up_b dn_b pump cp_cell
Xcell4  vdd 0 vbn vbp sel0 sel1 gu gd up_a dn_a up_b dn_b pump cp_cell
Xcell5  vdd 0 vbn vbp sel0 sel1 gu gd up_a dn_a up_b dn_b pump cp_cell
Xcell6  vdd 0 vbn vbp sel0 sel1 gu gd up_a dn_a up_b dn_b pump cp_cell
Xcell7  vdd 0 vbn vbp sel0 sel1 gu gd up_a dn_a up_b dn_b pump cp_cell
Xcell8  vdd 0 vbn vbp sel1 sel0 gu gd up_a dn_a up_b dn_b pump cp_cell
Xcell9  vdd 0 vbn vbp sel1 sel0 gu gd up_a dn_a up_b dn_b pump cp_cell
Xcell10 vdd 0 vbn vbp sel1 sel0 gu gd up_a dn_a up_b dn_b pump cp_cell
Xcell11 vdd 0 vbn vbp sel1 sel0 gu gd up_a dn_a up_b dn_b pump cp_cell
Xcell12 vdd 0 vbn vbp sel1 sel0 gu gd up_a dn_a up_b dn_b pump cp_cell
Xcell13 vdd 0 vbn vbp sel1 sel0 gu gd up_a dn_a up_b dn_b pump cp_cell
Xcell14 vdd 0 vbn vbp sel1 sel0 gu gd up_a dn_a up_b dn_b pump cp_cell
Xcell15 vdd 0 vbn vbp sel1 sel0 gu gd up_a dn_a up_b dn_b pump cp_cell

NE  pump en   out  0   nmos_slvt l=20n  nfin=1536
NG  vdd  pump gu   0   nmos_slvt l=20n  nfin=64
NGB gu   vbn  gs   0   nmos_rvt  l=160n nfin=1600
RGB gs   0    {1.6875k*rfac}
NH  0    pump gd   vdd pmos_slvt l=20n  nfin=64
NHB gd   vbp  hs   vdd pmos_rvt  l=160n nfin=1600
RHB vdd  hs   {1.6875k*rfac}

Xtap_a 0 vdd pa tap_a INVx1_ASAP7_75t_R
Xtap_b 0 vdd pb tap_b INVx1_ASAP7_75t_R

* Branch currents of these models carry noise near the default abstol of
* 1 pA, which stalls the time step at source edges, so abstol is 100 pA.

.options abstol=1e-10

.control
* Newton, gmin and source stepping can all diverge to NaN in the bias at ff
* and -40 C, so the operating point falls back to a transient from rest.
optran 1 1 1 100p 300n 0

* The last edge read, pb falling in the second period, comes near 5.7 ns at
* ss, and the step sits at its 1 ps ceiling, so the run stops at 6 ns.
tran 0.5p 6n 0 1p

* ----------------------------------------------------------------------------
* Clock to Q
* ----------------------------------------------------------------------------
* The second data period is measured. The capturing clock edge is the one in
* the 150 ps before each output edge.

let half = 0.5*v(vdd)[0]
let failures = 0
let tcq_rise_a = -1
let tcq_rise_b = -1
let tcq_fall_a = -1
let tcq_fall_b = -1
let period = 16*256.41e-12
foreach flop a b
  let t_rise = -1
  let t_fall = -1
  let ck_rise = -1
  let ck_fall = -1
  meas tran t_rise WHEN v(p$flop)=$&half RISE=1 TD=$&period
  meas tran t_fall WHEN v(p$flop)=$&half FALL=1 TD=$&period
  let search = t_rise - 150p
  meas tran ck_rise WHEN v(ck)=$&half RISE=1 TD=$&search
  let search = t_fall - 150p
  meas tran ck_fall WHEN v(ck)=$&half RISE=1 TD=$&search
  if (t_rise < 0) | (t_fall < 0) | (ck_rise < 0) | (ck_fall < 0)
    let failures = failures + 1
  end
  let tcq_rise_$flop = (t_rise - ck_rise)*1e12
  let tcq_fall_$flop = (t_fall - ck_fall)*1e12
end
let skew = tcq_rise_b - tcq_rise_a
let skew_fall = tcq_fall_b - tcq_fall_a
echo "tcq_rise_a_ps = $&tcq_rise_a"
echo "tcq_rise_b_ps = $&tcq_rise_b"
echo "tcq_fall_a_ps = $&tcq_fall_a"
echo "tcq_fall_b_ps = $&tcq_fall_b"
echo "skew_ps = $&skew"
echo "skew_fall_ps = $&skew_fall"

* ----------------------------------------------------------------------------
* Outputs while the inputs stay low
* ----------------------------------------------------------------------------
* From 8 to 15 cycles into the first period both inputs are low and the
* flops are clocked seven times, so any clock feedthrough shows here. The
* outputs have settled from the run's start by then, and the PFDs are out
* of reset with no edge to come, as in the same cycles of the second period.

let quiet_a = -1
let quiet_b = -1
let from = 8*256.41e-12
let to = 15*256.41e-12
meas tran quiet_a MAX v(pa) FROM=$&from TO=$&to
meas tran quiet_b MAX v(pb) FROM=$&from TO=$&to
if (quiet_a < 0) | (quiet_b < 0)
  let failures = failures + 1
end
let quiet = 1000*quiet_a
if quiet_b > quiet_a
  let quiet = 1000*quiet_b
end
echo "quiet_output_max_mv = $&quiet"

* ----------------------------------------------------------------------------
* Detector pulses under the cell load
* ----------------------------------------------------------------------------
* In the second period pa leads ref by one cycle and pb trails it by one, so
* up_a and dn_b are the reset pulses and dn_a and up_b the wide ones.

let widths = vector(4)
let k = 0
foreach pulse up_a dn_b dn_a up_b
  let width = -1
  meas tran width TRIG v($pulse) VAL=$&half RISE=1 TD=$&period TARG v($pulse) VAL=$&half FALL=1 TD=$&period
  if width < 0
    let failures = failures + 1
  end
  let widths[k] = 1e12*width
  let k = k + 1
end
let reset_a = widths[0]
let reset_b = widths[1]
let wide_a = widths[2]
let wide_b = widths[3]
let reset_narrowest = min(reset_a, reset_b)
let reset_widest = max(reset_a, reset_b)
echo "reset_pulse_a_ps = $&reset_a"
echo "reset_pulse_b_ps = $&reset_b"
echo "wide_pulse_a_ps = $&wide_a"
echo "wide_pulse_b_ps = $&wide_b"
echo "reset_pulse_min_ps = $&reset_narrowest"
echo "reset_pulse_max_ps = $&reset_widest"
echo "measure_failures = $&failures"
.endc

.end
