* ----------------------------------------------------------------------------
* cp_cell.sp    Unit cell currents, pulse charge and input load
* ----------------------------------------------------------------------------
* One cell on its own bias, out held by a source. Each kit buffer is fed by a
* DC source in series with a pulse source, so alter sets the operating points
* and the pulses run only in the transient. cell_sigma_est_pct is gm/Id times
* 20 mV over the square root of the bottom device's 1800 fins, an estimate
* ahead of the mismatch bench.

Vdd   vdd 0 {vdd}

* enable and bias
Ven   en_in 0 {vdd}
Xben  0 vdd en_in en HB1xp67_ASAP7_75t_R
Xbias vdd 0 en vbn vbp vmid vlo vhi bias

* source gates, each through a 0 V source moved by 1 mV for gm/Id
Vgn   vbn gn 0
Vgp   vbp gp 0

* inputs
Vsel  sel_in 0 0
Vua   ua_dc 0 0
Vda   da_dc 0 0
Vub   ub_dc 0 0
Vdb   db_dc 0 0
Vpua  ua_in ua_dc pulse(0 {vdd} 2n 20p 20p 256p 100n)
Vpda  da_in da_dc pulse(0 {vdd} 6n 20p 20p 256p 100n)
Xbsel 0 vdd sel_in sel  HB1xp67_ASAP7_75t_R
Xbua  0 vdd ua_in  ua_b HB1xp67_ASAP7_75t_R
Xbda  0 vdd da_in  da_b HB1xp67_ASAP7_75t_R
Xbub  0 vdd ub_dc  up_b HB1xp67_ASAP7_75t_R
Xbdb  0 vdd db_dc  dn_b HB1xp67_ASAP7_75t_R

* AC probes in series with up_a and dn_a
Vcin  ua_b up_a dc 0 ac 1
Vcdn  da_b dn_a dc 0 ac 0

* cell under test, out held
Xcell vdd 0 gn gp en sel up_a dn_a up_b dn_b out cp_cell
Vout  out 0 0.35

* rshunt gives the islands behind an open select a DC level. Without it the
* fast corner's operating point fails once sel moves.
.options abstol=1e-10 chgtol=1e-16 rshunt=1e12

.control
set noaskquit

* held currents, path a
op
let vs = v(vdd)
set vs = "$&vs"
alter vua dc = $vs
alter vout dc = 0.2
op
let tmp = i(vout)
set iu20 = "$&tmp"
alter vout dc = 0.35
op
let tmp = i(vout)
set iu35 = "$&tmp"
alter vout dc = 0.5
op
let tmp = i(vout)
set iu50 = "$&tmp"
alter vua dc = 0
alter vda dc = $vs
op
let tmp = -i(vout)
set id50 = "$&tmp"
alter vout dc = 0.35
op
let tmp = -i(vout)
set id35 = "$&tmp"
alter vout dc = 0.2
op
let tmp = -i(vout)
set id20 = "$&tmp"
alter vda dc = 0

* held currents, path b
* sel is moved on its own first, which the fast corner needs to converge.
alter vout dc = 0.35
alter vsel dc = $vs
op
alter vub dc = $vs
op
let tmp = i(vout)
set iub = "$&tmp"
alter vub dc = 0
alter vdb dc = $vs
op
let tmp = -i(vout)
set idb = "$&tmp"
alter vdb dc = 0
alter vout dc = 0.5

* idle, every pulse low, at both window ends
op
let tmp = abs(i(vout))
set l50 = "$&tmp"
alter vout dc = 0.2
op
let tmp = abs(i(vout))
set l20 = "$&tmp"

* the other path's pulses held on
alter vua dc = $vs
alter vda dc = $vs
op
let tmp = abs(i(vout))
set o20 = "$&tmp"
alter vout dc = 0.5
op
let tmp = abs(i(vout))
set o50 = "$&tmp"
alter vua dc = 0
alter vda dc = 0
alter vsel dc = 0

* disabled with both selected pulses held on
alter ven dc = 0
alter vua dc = $vs
alter vda dc = $vs
alter vout dc = 0.35
op
let tmp = abs(i(vout))
set loff = "$&tmp"
let tmp = v(vbn)
set vbn_off = "$&tmp"
let tmp = v(vbp)
set vbp_off = "$&tmp"
alter ven dc = $vs
alter vda dc = 0

* gm/Id of both sources
op
let tmp = i(vout)
set iu0 = "$&tmp"
alter vgp dc = -1m
op
let tmp = i(vout)
set iu1 = "$&tmp"
alter vgp dc = 0
alter vua dc = 0
alter vda dc = $vs
op
let tmp = -i(vout)
set id0 = "$&tmp"
alter vgn dc = -1m
op
let tmp = -i(vout)
set id1 = "$&tmp"
alter vgn dc = 0
alter vda dc = 0

let iu20 = $iu20
let iu35 = $iu35
let iu50 = $iu50
let id20 = $id20
let id35 = $id35
let id50 = $id50
let iub = $iub
let idb = $idb
let l20 = $l20
let l50 = $l50
let o20 = $o20
let o50 = $o50
let loff = $loff
let iu0 = $iu0
let iu1 = $iu1
let id0 = $id0
let id1 = $id1
let vbn_off = $vbn_off
let vbp_off = $vbp_off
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
let i_up_ua = 1e6 * iu35
let i_dn_ua = 1e6 * id35
let i_up_20_ua = 1e6 * iu20
let i_up_50_ua = 1e6 * iu50
let i_dn_20_ua = 1e6 * id20
let i_dn_50_ua = 1e6 * id50
let i_up_b_ua = 1e6 * iub
let i_dn_b_ua = 1e6 * idb
let path_b_pct = 100 * (iub + idb - iu35 - id35) / (iu35 + id35)
let leak_na = 1e9 * max(l20, l50)
let leak_other_na = 1e9 * max(o20, o50)
let leak_off_na = 1e9 * loff
let gmid_up = 1e3 * (iu1 - iu0) / iu0
let gmid_dn = 1e3 * (id1 - id0) / id0
let gmid = max(gmid_up, gmid_dn)
let sigma_est = 100 * gmid * 0.02 / sqrt(1800)
echo "i_up_ua = $&i_up_ua"
echo "i_dn_ua = $&i_dn_ua"
echo "i_up_20_ua = $&i_up_20_ua"
echo "i_up_50_ua = $&i_up_50_ua"
echo "i_dn_20_ua = $&i_dn_20_ua"
echo "i_dn_50_ua = $&i_dn_50_ua"
echo "i_up_b_ua = $&i_up_b_ua"
echo "i_dn_b_ua = $&i_dn_b_ua"
echo "up_dn_mismatch_20_pct = $&m20"
echo "up_dn_mismatch_35_pct = $&m35"
echo "up_dn_mismatch_50_pct = $&m50"
echo "up_dn_mismatch_pct = $&worst"
echo "path_b_pct = $&path_b_pct"
echo "leak_na = $&leak_na"
echo "leak_other_na = $&leak_other_na"
echo "leak_off_na = $&leak_off_na"
echo "vbn_off_v = $&vbn_off"
echo "vbp_off_v = $&vbp_off"
echo "cell_gm_id = $&gmid"
echo "cell_sigma_est_pct = $&sigma_est"

* input capacitance of up_a and dn_a at 1 GHz, pulse gate off and on
alter vua dc = 0
ac lin 1 1g 1g
let cin_off = 1e15 * imag(i(vcin) / v(up_a)) / (2 * pi * 1e9)
echo "cin_up_a_off_ff = $&cin_off"
alter vua dc = $vs
ac lin 1 1g 1g
let cin_on = 1e15 * imag(i(vcin) / v(up_a)) / (2 * pi * 1e9)
echo "cin_up_a_on_ff = $&cin_on"
alter vua dc = 0
alter vcin acmag = 0
alter vcdn acmag = 1
ac lin 1 1g 1g
let cdn_off = 1e15 * imag(i(vcdn) / v(dn_a)) / (2 * pi * 1e9)
echo "cin_dn_a_off_ff = $&cdn_off"
alter vda dc = $vs
ac lin 1 1g 1g
let cdn_on = 1e15 * imag(i(vcdn) / v(dn_a)) / (2 * pi * 1e9)
echo "cin_dn_a_on_ff = $&cdn_on"
alter vda dc = 0

* 256 ps pulses, up at 2 ns and down at 6 ns
tran 1p 10n 0 1p
let qo = integ(i(vout))
linearize qo
let leak = (qo[1800] - qo[1000]) / 0.8n
let charge_up_fc = 1e15 * (qo[5800] - qo[1800] - 4n * leak)
let charge_dn_fc = -1e15 * (qo[9800] - qo[5800] - 4n * leak)
let ideal_up_fc = 1e15 * $iu35 * 256p
let ideal_dn_fc = 1e15 * $id35 * 256p
let charge_up_err_pct = 100 * (charge_up_fc / ideal_up_fc - 1)
let charge_dn_err_pct = 100 * (charge_dn_fc / ideal_dn_fc - 1)
echo "charge_up_fc = $&charge_up_fc"
echo "charge_dn_fc = $&charge_dn_fc"
echo "ideal_up_fc = $&ideal_up_fc"
echo "ideal_dn_fc = $&ideal_dn_fc"
echo "charge_up_err_pct = $&charge_up_err_pct"
echo "charge_dn_err_pct = $&charge_dn_err_pct"

.endc

.end
