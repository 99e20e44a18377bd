* ----------------------------------------------------------------------------
* cp_cell.sp    Unit cell currents, pulse charge, leakage and input load
* ----------------------------------------------------------------------------
* Fourteen cells hang on one bias instance, the load of the real pump. Each
* cell is set up for one measurement, with its out held through 1 kOhm by a
* source at 0.20, 0.35 or 0.50 V. Logic levels come from kit buffers.
* cell_sigma_est_pct is an estimate only, gm/Id times 20 mV over the square
* root of the bottom device's 1800 fins. The mismatch bench with per-device
* threshold offsets is still to come.

Xbias vdd 0 vdd vbn vbp vmid vlo vhi bias
Vdd   vdd 0 {vdd}

* logic levels
Vhi  ihi 0 {vdd}
Vlo  ilo 0 0
Xbh  0 vdd ihi hi  BUFx2_ASAP7_75t_R
Xbl  0 vdd ilo lo  BUFx2_ASAP7_75t_R

* held on, path a, over the window
Xu20 vdd 0 vbn vbp hi lo hi lo lo lo ou20 cp_cell
Xu35 vdd 0 vbn vbp hi lo hi lo lo lo ou35 cp_cell
Xu50 vdd 0 vbn vbp hi lo hi lo lo lo ou50 cp_cell
Xd20 vdd 0 vbn vbp hi lo lo hi lo lo od20 cp_cell
Xd35 vdd 0 vbn vbp hi lo lo hi lo lo od35 cp_cell
Xd50 vdd 0 vbn vbp hi lo lo hi lo lo od50 cp_cell
Vu20 hu20 0 0.20
Vu35 hu35 0 0.35
Vu50 hu50 0 0.50
Vd20 hd20 0 0.20
Vd35 hd35 0 0.35
Vd50 hd50 0 0.50
Ru20 hu20 ou20 1k
Ru35 hu35 ou35 1k
Ru50 hu50 ou50 1k
Rd20 hd20 od20 1k
Rd35 hd35 od35 1k
Rd50 hd50 od50 1k

* held on, path b
Xub vdd 0 vbn vbp hi hi lo lo hi lo oub cp_cell
Xdb vdd 0 vbn vbp hi hi lo lo lo hi odb cp_cell
Vub hub 0 0.35
Vdb hdb 0 0.35
Rub hub oub 1k
Rdb hdb odb 1k

* idle leakage, enabled at both window ends, and disabled
Xl20 vdd 0 vbn vbp hi lo lo lo lo lo ol20 cp_cell
Xl50 vdd 0 vbn vbp hi lo lo lo lo lo ol50 cp_cell
Xoff vdd 0 vbn vbp lo lo hi hi hi hi ooff cp_cell
Vl20 hl20 0 0.20
Vl50 hl50 0 0.50
Voff hoff 0 0.35
Rl20 hl20 ol20 1k
Rl50 hl50 ol50 1k
Roff hoff ooff 1k

* gm/Id of the sources, gates moved by 1 mV
Vgn vbn vbn1 -1m
Vgp vbp vbp1 1m
Xgu vdd 0 vbn  vbp1 hi lo hi lo lo lo ogu cp_cell
Xgd vdd 0 vbn1 vbp  hi lo lo hi lo lo ogd cp_cell
Vgu hgu 0 0.35
Vgd hgd 0 0.35
Rgu hgu ogu 1k
Rgd hgd ogd 1k

* input capacitance of up_a, selected and idle
Xc vdd 0 vbn vbp hi lo cin lo lo lo oc cp_cell
Vcin cin 0 dc 0.35 ac 1
Voc hoc 0 0.35
Roc hoc oc 1k

.control
set noaskquit

* held-on currents and leakage
op
let iu20 = i(vu20)
let iu35 = i(vu35)
let iu50 = i(vu50)
let id20 = -i(vd20)
let id35 = -i(vd35)
let id50 = -i(vd50)
let iub = i(vub)
let idb = -i(vdb)
let m20 = 200 * (iu20 - id20) / (iu20 + id20)
let m35 = 200 * (iu35 - id35) / (iu35 + id35)
let m50 = 200 * (iu50 - id50) / (iu50 + id50)
let mb = 200 * (iub - idb) / (iub + idb)
let worst = m20
if abs(m35) > abs(worst)
  let worst = m35
end
if abs(m50) > abs(worst)
  let worst = m50
end
if abs(mb) > abs(worst)
  let worst = mb
end
let i_up_ua = 1e6 * iu35
let i_dn_ua = 1e6 * id35
let i_up_b_ua = 1e6 * iub
let i_dn_b_ua = 1e6 * idb
let leak_na = 1e9 * max(abs(i(vl20)), abs(i(vl50)))
let leak_off_na = 1e9 * abs(i(voff))
let gmid_up = 1e3 * (i(vgu) - iu35) / iu35
let gmid_dn = 1e3 * (-i(vgd) - id35) / id35
let gmid = max(gmid_up, gmid_dn)
let sigma_est = 100 * gmid * 0.02 / sqrt(1800)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
echo "i_up_b_ua = $&i_up_b_ua"
echo "i_dn_b_ua = $&i_dn_b_ua"
echo "up_dn_mismatch_pct = $&worst"
echo "leak_na = $&leak_na"
echo "leak_off_na = $&leak_off_na"
echo "cell_gm_id = $&gmid"
echo "cell_sigma_est_pct = $&sigma_est"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"

* input capacitance at 1 GHz, up_a at mid-swing
ac lin 1 1g 1g
let cin_up_a_ff = 1e15 * imag(-i(vcin)) / (2 * pi * 1e9)
echo "cin_up_a_ff = $&cin_up_a_ff"

.endc

.end
