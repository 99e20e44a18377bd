* ----------------------------------------------------------------------------
* bias.sp    Bias start-up, supply spread, power and replica currents
* ----------------------------------------------------------------------------
* The bias carries the gate load of sixteen cells, one self-cascoded source
* copy of sixteen times the fins on each gate with its drain at mid-window.
* Two copies at the cell's size give Iu up and down. The supply ramps from
* zero in 50 ps.

Vdd   vdd 0 dc {vdd} pwl(0 0 50p {vdd})

* enable, following the supply through a sweep as well as the ramp
Een   en_in 0 vdd 0 1
Xben  0 vdd en_in en HB1xp67_ASAP7_75t_R

Xbias vdd 0 en vbn vbp vmid vlo vhi bias

* gate load of sixteen cells
RLN   lns 0   {375*rfac}                        $ sixteen RN
NLN1  lnm vbn lns 0   nmos_rvt  l=160n nfin=7200 $ sixteen NN1
NLN2  ln  vbn lnm 0   nmos_slvt l=40n  nfin=640  $ sixteen NN2
RLP   vdd lps {375*rfac}                        $ sixteen RP
NLP1  lpm vbp lps vdd pmos_rvt  l=160n nfin=7200 $ sixteen NP1
NLP2  lp  vbp lpm vdd pmos_slvt l=40n  nfin=640  $ sixteen NP2
NLGN  0   vbn 0   0   nmos_rvt  l=160n nfin=1600 $ the pump's NGB, gate only
NLGP  vdd vbp vdd vdd pmos_rvt  l=160n nfin=1600 $ the pump's NHB, gate only
Vln   ln  0 0.35
Vlp   lp  0 0.35

* replica currents at mid-window
RRN   rns 0   {6k*rfac}                         $ one RN
NRN1  rnm vbn rns 0   nmos_rvt  l=160n nfin=450  $ one NN1
NRN2  rn  vbn rnm 0   nmos_slvt l=40n  nfin=40   $ one NN2
RRP   vdd rps {6k*rfac}                         $ one RP
NRP1  rpm vbp rps vdd pmos_rvt  l=160n nfin=450  $ one NP1
NRP2  rp  vbp rpm vdd pmos_slvt l=40n  nfin=40   $ one NP2
Vrn   rn  0 0.35
Vrp   rp  0 0.35

* Gear, because trap rings on the large gate load and leaves a false 1 uA
* in the replica current at the end of the start-up.
* At ss and -40 C the off devices leave many nodes with femtoamp
* conductances near zero supply and in the disabled core, and Newton takes
* up to several hundred iterations at some sweep points. The default limit
* of 50 hands those points to gmin and source stepping, which fail there,
* so the limit is raised. The tolerances are unchanged.
.options abstol=1e-10 chgtol=1e-16 method=gear itl2=1000

.control
set noaskquit
let vsup = @vdd[dc]
let nominal = floor(vsup/5m + 0.5)
set nominal = "$&nominal"
let failures = 0

* ----------------------------------------------------------------------------
* Levels from a supply sweep
* ----------------------------------------------------------------------------
* The supply rises from zero in 5 mV steps, each point starting from the one
* below, which is the path a slow supply ramp takes. The operating point is
* read from this sweep rather than from op, whose gmin and source stepping
* fail at ff and -40 C once the enable buffer is in the deck. A fold in the
* bias's supply curve either stops the sweep short of 0.735 V or, with the
* raised iteration limit, lets it jump to another branch. A second sweep
* runs down from 0.735 V, and the two must agree within 1 % of the nominal
* currents at every point, so either case fails the bench.

dc vdd 0 0.735 5m
let points = length(v(vbn))
if points < 148
  let failures = failures + 1
  let top = 1e3*v(vdd)[points - 1]
  echo "supply sweep stopped at $&top mV"
  let nominal = points - 1
end

let i_up_ua = 1e6 * i(vrp)[nominal]
let i_dn_ua = -1e6 * i(vrn)[nominal]
let up_dn_pct = 200 * (i_up_ua - i_dn_ua) / (i_up_ua + i_dn_ua)
let bias_power_uw = -1e6 * vsup * (i(vdd)[nominal] + i(vrp)[nominal] + i(vlp)[nominal])
let level = v(vbn)[nominal]
echo "vbn_v = $&level"
let level = v(vbp)[nominal]
echo "vbp_v = $&level"
let level = v(vmid)[nominal]
echo "vmid_v = $&level"
let level = v(vlo)[nominal]
echo "vlo_v = $&level"
let level = v(vhi)[nominal]
echo "vhi_v = $&level"
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
echo "replica_up_dn_pct = $&up_dn_pct"
echo "bias_power_uw = $&bias_power_uw"
set i_up_dc = "$&i_up_ua"
set i_dn_dc = "$&i_dn_ua"

* supply at 0.665, 0.700 and 0.735 V
let supply = vector(3)
let supply[0] = 133
let supply[1] = 140
let supply[2] = 147
if points < 148
  let supply = supply*0 + nominal
end
let vbn_3 = vector(3)
let vbp_3 = vector(3)
let vmid_3 = vector(3)
let vlo_3 = vector(3)
let vhi_3 = vector(3)
let ndn = vector(3)
let nup = vector(3)
let k = 0
while k < 3
  let at = supply[k]
  let vbn_3[k] = v(vbn)[at]
  let vbp_3[k] = v(vbp)[at]
  let vmid_3[k] = v(vmid)[at]
  let vlo_3[k] = v(vlo)[at]
  let vhi_3[k] = v(vhi)[at]
  let ndn[k] = -i(vrn)[at]
  let nup[k] = i(vrp)[at]
  let k = k + 1
end
let vbn_spread_pct = 100 * (vecmax(vbn_3) - vecmin(vbn_3)) / mean(vbn_3)
let iu_dn_spread_pct = 100 * (vecmax(ndn) - vecmin(ndn)) / mean(ndn)
let iu_up_spread_pct = 100 * (vecmax(nup) - vecmin(nup)) / mean(nup)
let vmid_spread_mv = 1e3 * (vecmax(vmid_3) - vecmin(vmid_3))
echo "vbn_spread_pct = $&vbn_spread_pct"
echo "iu_dn_spread_pct = $&iu_dn_spread_pct"
echo "iu_up_spread_pct = $&iu_up_spread_pct"
echo "vmid_spread_mv = $&vmid_spread_mv"
let level = vbn_3[0]
echo "vbn_0665_v = $&level"
let level = vbp_3[0]
echo "vbp_0665_v = $&level"
let level = vmid_3[0]
echo "vmid_0665_v = $&level"
let level = vlo_3[0]
echo "vlo_0665_v = $&level"
let level = vhi_3[0]
echo "vhi_0665_v = $&level"
let level = vbn_3[1]
echo "vbn_0700_v = $&level"
let level = vbp_3[1]
echo "vbp_0700_v = $&level"
let level = vmid_3[1]
echo "vmid_0700_v = $&level"
let level = vlo_3[1]
echo "vlo_0700_v = $&level"
let level = vhi_3[1]
echo "vhi_0700_v = $&level"
let level = vbn_3[2]
echo "vbn_0735_v = $&level"
let level = vbp_3[2]
echo "vbp_0735_v = $&level"
let level = vmid_3[2]
echo "vmid_0735_v = $&level"
let level = vlo_3[2]
echo "vlo_0735_v = $&level"
let level = vhi_3[2]
echo "vhi_0735_v = $&level"

* down sweep against the rising one
let rise_dn = -i(vrn)
let rise_up = i(vrp)
set rise = $curplot
set rise_points = "$&points"
set rise_failures = "$&failures"
dc vdd 0.735 0 -5m
let failures = $rise_failures
let fall_points = length(v(vbn))
if fall_points < 148
  let failures = failures + 1
  let bottom = 1e3*v(vdd)[fall_points - 1]
  echo "falling sweep stopped at $&bottom mV"
end
if (fall_points > 147) & ($rise_points > 147)
  let fall_dn = -i(vrn)
  let fall_up = i(vrp)
  let hysteresis_pct = 0
  let k = 0
  while k < 148
    let gap_dn = abs({$rise}.rise_dn[147 - k] - fall_dn[k]) / $i_dn_dc
    let gap_up = abs({$rise}.rise_up[147 - k] - fall_up[k]) / $i_up_dc
    let gap = 1e8 * max(gap_dn, gap_up)
    if gap > hysteresis_pct
      let hysteresis_pct = gap
    end
    let k = k + 1
  end
  if hysteresis_pct > 1
    let failures = failures + 1
  end
  echo "sweep_hysteresis_pct = $&hysteresis_pct"
end
destroy all

* ----------------------------------------------------------------------------
* Start-up from the supply ramp
* ----------------------------------------------------------------------------
* Settled once both currents stay within 1 %, and compared with the sweep.
* The steps stop at 10 ps, not the 5 ps of the loop runs, because the deck
* has no clock edge and ran clean at every corner. The settled currents read
* the same as at 5 ps to 1e-5 points and the settling time to 1 ps.

tran 5p 400n 0 10p uic
let iun = -i(vrn)
let iup = i(vrp)
let n_end = iun[length(iun) - 1]
let p_end = iup[length(iup) - 1]
let err_n = abs(iun - n_end) - 0.01 * n_end
let err_p = abs(iup - p_end) - 0.01 * p_end
let t_settle_dn = -1
let t_settle_up = -1
meas tran t_settle_dn when err_n = 0 cross = last
meas tran t_settle_up when err_p = 0 cross = last
if (t_settle_dn < 0) | (t_settle_up < 0)
  let failures = failures + 1
end
let startup_ns = 1e9 * max(t_settle_dn, t_settle_up)
let startup_error_pct = 100 * max(abs(1e6 * n_end / $i_dn_dc - 1), abs(1e6 * p_end / $i_up_dc - 1))
echo "startup_ns = $&startup_ns"
echo "startup_error_pct = $&startup_error_pct"
set failed = "$&failures"
destroy all

* ----------------------------------------------------------------------------
* Disabled
* ----------------------------------------------------------------------------

let failures = $failed
let last = $nominal
alter een gain = 0
dc vdd 0 0.735 5m
let points = length(v(vbn))
if points < 148
  let failures = failures + 1
  let last = points - 1
end
let level = v(vbn)[last]
echo "vbn_off_v = $&level"
let level = v(vbp)[last]
echo "vbp_off_v = $&level"
let i_off_na = 1e9 * (abs(i(vrn)[last]) + abs(i(vrp)[last]))
echo "replica_off_na = $&i_off_na"
echo "measure_failures = $&failures"

.endc

.end
