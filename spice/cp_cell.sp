* ----------------------------------------------------------------------------
* cp_cell.sp    Unit charge-pump cell, 6.25 uA steered
* ----------------------------------------------------------------------------
* The sources never switch off. Between pulses each one is steered into a
* dump that parks its drain near mid-window, so that the 1800-fin sources
* never collapse and p and q move little when the cell turns on. A pulse
* then delivers Iu times its width and no fixed charge. Each source is a
* wide bottom device that sets the current and its mismatch, under a low-Vt
* top device on the same gate.

.subckt cp_cell vdd vss vbn vbp en sel up_a dn_a up_b dn_b out

* up source
NP1 pm  vbp  vdd  vdd pmos_rvt  l=40n nfin=1800 $ 1800 fins: sigma(I)/I 2.3 % at ff, gm/Id 49
NP2 p   vbp  pm   vdd pmos_slvt l=20n nfin=80   $ self-cascode, keeps the 20 fF of NP1 off p

* down source
NN1 nm  vbn  vss  vss nmos_rvt  l=40n nfin=1800 $ 1800 fins: sigma(I)/I 2.3 % at ff, gm/Id 49
NN2 q   vbn  nm   vss nmos_slvt l=20n nfin=80   $ self-cascode, keeps NN1 off q

* path select
NIP seln sel vdd  vdd pmos_rvt  l=20n nfin=2    $ static, minimum
NIN seln sel vss  vss nmos_rvt  l=20n nfin=2    $ static, minimum

* pulse mux, a on sel low, b on sel high
NAA m   sel  up_a vdd pmos_slvt l=20n nfin=4    $ 4 fins: m rises in 10 ps into 5 fF
NAB m   seln up_b vdd pmos_slvt l=20n nfin=4    $ matched to NAA
NBA k   sel  dn_a vdd pmos_slvt l=20n nfin=4    $ matched to NAA
NBB k   seln dn_b vdd pmos_slvt l=20n nfin=4    $ matched to NAA

* up steering
NU  p   m    o    vss nmos_slvt l=20n nfin=48   $ 48 fins: 10 mV drop at 0.5 V out, slow corner
NUD vss m    p    vdd pmos_slvt l=20n nfin=8    $ slvt parks p near out, halving the charge it adds

* down steering
NKP kn  k    vdd  vdd pmos_rvt  l=20n nfin=2    $ drives the dump gate only
NKN kn  k    vss  vss nmos_rvt  l=20n nfin=2    $ drives the dump gate only
ND  o   k    q    vss nmos_lvt  l=20n nfin=8    $ source free to fall, 8 fins ample
NDD vdd kn   q    vss nmos_rvt  l=20n nfin=4    $ follower, parks q near vdd - 0.3 V

* enable
NE  o   en   out  vss nmos_slvt l=20n nfin=96   $ static gate, wide for a 7 mV drop at 0.5 V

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
