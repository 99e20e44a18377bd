* ----------------------------------------------------------------------------
* bias.sp    Bias start-up, supply spread, power and replica currents
* ----------------------------------------------------------------------------
* The bias carries the gate load of sixteen cells, one self-cascoded source
* copy of sixteen times the fins on each gate with its drain at mid-window.
* Two copies at the cell's size give Iu up and down. The supply ramps from
* zero in 50 ps.

Vdd   vdd 0 dc {vdd} pwl(0 0 50p {vdd})

* enable
Ven   en_in 0 dc {vdd} pwl(0 0 50p {vdd})
Xben  0 vdd en_in en HB1xp67_ASAP7_75t_R

Xbias vdd 0 en vbn vbp vmid vlo vhi bias

* gate load of sixteen cells
NLN1  lnm vbn 0   0   nmos_rvt  l=40n nfin=28800 $ sixteen NN1
NLN2  ln  vbn lnm 0   nmos_slvt l=20n nfin=1280  $ sixteen NN2
NLP1  lpm vbp vdd vdd pmos_rvt  l=40n nfin=28800 $ sixteen NP1
NLP2  lp  vbp lpm vdd pmos_slvt l=20n nfin=1280  $ sixteen NP2
Vln   ln  0 0.35
Vlp   lp  0 0.35

* replica currents at mid-window
NRN1  rnm vbn 0   0   nmos_rvt  l=40n nfin=1800  $ one NN1
NRN2  rn  vbn rnm 0   nmos_slvt l=20n nfin=80    $ one NN2
NRP1  rpm vbp vdd vdd pmos_rvt  l=40n nfin=1800  $ one NP1
NRP2  rp  vbp rpm vdd pmos_slvt l=20n nfin=80    $ one NP2
Vrn   rn  0 0.35
Vrp   rp  0 0.35

* Gear, because trap rings on the large gate load and leaves a false 1 uA
* in the replica current at the end of the start-up.
.options abstol=1e-10 chgtol=1e-16 method=gear

.control
set noaskquit

* operating point
op
let i_up_ua = 1e6 * i(vrp)
let i_dn_ua = -1e6 * i(vrn)
let up_dn_pct = 200 * (i_up_ua - i_dn_ua) / (i_up_ua + i_dn_ua)
let bias_power_uw = -1e6 * v(vdd) * (i(vdd) + i(vrp) + i(vlp))
echo "vbn_v = $&v(vbn)"
echo "vbp_v = $&v(vbp)"
echo "vmid_v = $&v(vmid)"
echo "vlo_v = $&v(vlo)"
echo "vhi_v = $&v(vhi)"
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
echo "replica_up_dn_pct = $&up_dn_pct"
echo "bias_power_uw = $&bias_power_uw"
let tmp = i(vrp)
set i_up_op = "$&tmp"
let tmp = -i(vrn)
set i_dn_op = "$&tmp"

* start-up from the supply ramp, settled once both currents stay within 1 %
tran 5p 400n 0 5p uic
let iun = -i(vrn)
let iup = i(vrp)
let n_end = iun[length(iun) - 1]
let p_end = iup[length(iup) - 1]
let err_n = abs(iun - n_end) - 0.01 * n_end
let err_p = abs(iup - p_end) - 0.01 * p_end
meas tran t_settle_dn when err_n = 0 cross = last
meas tran t_settle_up when err_p = 0 cross = last
let startup_ns = 1e9 * max(t_settle_dn, t_settle_up)
let startup_error_pct = 100 * max(abs(n_end / $i_dn_op - 1), abs(p_end / $i_up_op - 1))
echo "startup_ns = $&startup_ns"
echo "startup_error_pct = $&startup_error_pct"

* supply at 0.665, 0.700 and 0.735 V
dc vdd 0.665 0.735 0.035
let ndn = -i(vrn)
let nup = i(vrp)
let vbn_spread_pct = 100 * (vecmax(v(vbn)) - vecmin(v(vbn))) / mean(v(vbn))
let iu_dn_spread_pct = 100 * (vecmax(ndn) - vecmin(ndn)) / mean(ndn)
let iu_up_spread_pct = 100 * (vecmax(nup) - vecmin(nup)) / mean(nup)
let vmid_spread_mv = 1e3 * (vecmax(v(vmid)) - vecmin(v(vmid)))
echo "vbn_spread_pct = $&vbn_spread_pct"
echo "iu_dn_spread_pct = $&iu_dn_spread_pct"
echo "iu_up_spread_pct = $&iu_up_spread_pct"
echo "vmid_spread_mv = $&vmid_spread_mv"
let level = v(vbn)[0]
echo "vbn_0665_v = $&level"
let level = v(vbp)[0]
echo "vbp_0665_v = $&level"
let level = v(vmid)[0]
echo "vmid_0665_v = $&level"
let level = v(vlo)[0]
echo "vlo_0665_v = $&level"
let level = v(vhi)[0]
echo "vhi_0665_v = $&level"
let level = v(vbn)[1]
echo "vbn_0700_v = $&level"
let level = v(vbp)[1]
echo "vbp_0700_v = $&level"
let level = v(vmid)[1]
echo "vmid_0700_v = $&level"
let level = v(vlo)[1]
echo "vlo_0700_v = $&level"
let level = v(vhi)[1]
echo "vhi_0700_v = $&level"
let level = v(vbn)[2]
echo "vbn_0735_v = $&level"
let level = v(vbp)[2]
echo "vbp_0735_v = $&level"
let level = v(vmid)[2]
echo "vmid_0735_v = $&level"
let level = v(vlo)[2]
echo "vlo_0735_v = $&level"
let level = v(vhi)[2]
echo "vhi_0735_v = $&level"

* disabled
alter ven dc = 0
op
echo "vbn_off_v = $&v(vbn)"
echo "vbp_off_v = $&v(vbp)"
let i_off_na = 1e9 * (abs(i(vrn)) + abs(i(vrp)))
echo "replica_off_na = $&i_off_na"

.endc

.end
