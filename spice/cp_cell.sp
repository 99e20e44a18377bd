* ----------------------------------------------------------------------------
* cp_cell.sp    Unit charge-pump cell, 6.25 uA steered
* ----------------------------------------------------------------------------
* The sources never switch off. Between pulses each one is steered into a
* dump that parks its drain near mid-window, so a pulse moves p and q by
* little and the source current in a pulse is its held current. Each source
* is a wide bottom device that sets the current and its mismatch, under a
* low-Vt top device on the same gate, as copied in the bias.
*
* Every cell takes an up and a down pulse from its detector in every cycle,
* one of them the reset pulse, so the charge a pulse adds at its edges is
* the same on both paths and does not move the DAC's gain. The muxes are
* transmission gates, so m and k reach both rails and no node is left to
* leakage between pulses.

.subckt cp_cell vdd vss vbn vbp en sel up_a dn_a up_b dn_b out

* up source
NP1 pm   vbp  vdd  vdd pmos_rvt  l=40n nfin=1811 $ 1800 fins for sigma(I)/I 1.9 %, 0.6 % more centres up on down in pulses
NP2 p    vbp  pm   vdd pmos_slvt l=40n nfin=160  $ 40 nm halves the current step when p moves, keeps NP1 off p

* down source
NN1 nm   vbn  vss  vss nmos_rvt  l=40n nfin=1800 $ 1800 fins: sigma(I)/I 1.9 % at gm/Id 39
NN2 q    vbn  nm   vss nmos_slvt l=40n nfin=160  $ as NP2

* path select
NIP seln sel  vdd  vdd pmos_rvt  l=20n nfin=2    $ static, minimum
NIN seln sel  vss  vss nmos_rvt  l=20n nfin=2    $ static, minimum

* pulse muxes, a on sel low, b on sel high
NAP m    sel  up_a vdd pmos_slvt l=20n nfin=2    $ 2 fins: m follows up_a within 5 ps
NAN m    seln up_a vss nmos_slvt l=20n nfin=2    $ matched to NAP
NBP m    seln up_b vdd pmos_slvt l=20n nfin=2    $ matched to NAP
NBN m    sel  up_b vss nmos_slvt l=20n nfin=2    $ matched to NAP
NCP k    sel  dn_a vdd pmos_slvt l=20n nfin=2    $ matched to NAP
NCN k    seln dn_a vss nmos_slvt l=20n nfin=2    $ matched to NAP
NDP k    seln dn_b vdd pmos_slvt l=20n nfin=2    $ matched to NAP
NDN k    sel  dn_b vss nmos_slvt l=20n nfin=2    $ matched to NAP

* up steering
NU  p    m    o    vss nmos_slvt l=20n nfin=8    $ 8 fins: wider adds edge charge the reset pulse misses
NUD vss  m    p    vdd pmos_lvt  l=20n nfin=2    $ follower parks p at 0.31 to 0.35 V over corners

* down steering
NKP kn   k    vdd  vdd pmos_rvt  l=20n nfin=2    $ drives the dump gate only
NKN kn   k    vss  vss nmos_rvt  l=20n nfin=2    $ drives the dump gate only
ND  o    k    q    vss nmos_lvt  l=20n nfin=8    $ source free to fall, 8 fins ample
NDD vdd  kn   q    vss nmos_rvt  l=20n nfin=4    $ follower parks q at 0.34 to 0.38 V over corners

* enable
NE  o    en   out  vss nmos_slvt l=20n nfin=96   $ static gate, wide for a 7 mV drop at 0.5 V

Cwvbn  vbn  vss {cwire}
Cwvbp  vbp  vss {cwire}
Cwen   en   vss {cwire}
Cwsel  sel  vss {cwire}
Cwupa  up_a vss {cwire}
Cwdna  dn_a vss {cwire}
Cwupb  up_b vss {cwire}
Cwdnb  dn_b vss {cwire}
Cwpm   pm   vss {cwire}
Cwp    p    vss {cwire}
Cwnm   nm   vss {cwire}
Cwq    q    vss {cwire}
Cwseln seln vss {cwire}
Cwm    m    vss {cwire}
Cwk    k    vss {cwire}
Cwkn   kn   vss {cwire}
Cwo    o    vss {cwire}
Cwout  out  vss {cwire}

.ends cp_cell
