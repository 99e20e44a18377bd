* ----------------------------------------------------------------------------
* cp_cell.sp    Unit charge-pump cell, 6.25 uA steered
* ----------------------------------------------------------------------------
* The sources never switch off. Between pulses each one is steered into a
* dump that a follower pair holds at out, so p and q stay where a pulse
* takes them. A pulse then adds little charge at its edges, and the slow
* node inside each source keeps its level, so the current in a short pulse
* is the held current. Each source is a long bottom device that sets the
* current and its mismatch, under a low-Vt top device on the same gate, as
* copied in the bias.
*
* Every cell takes an up and a down pulse from its detector in every cycle,
* one of them the reset pulse, so what charge a pulse still adds at its
* edges is the same on both paths. The muxes are transmission gates, so m
* and k reach both rails and no node is left to leakage between pulses.
*
* The cells meet at the pump node o, behind one enable switch in the pump,
* which also makes the dump followers' gate levels gu and gd once for all
* sixteen cells. Each cell keeps its own dump followers, so no dump current
* passes between cells.

.subckt cp_cell vdd vss vbn vbp sel seln gu gd up_a dn_a up_b dn_b o

* up source
NP1 pm   vbp  vdd  vdd pmos_rvt  l=160n nfin=450  $ 160 nm so a diode copy saturates at ss; area of 1800 fins at 40 nm, but the mismatch bench counts fins only
NP2 p    vbp  pm   vdd pmos_slvt l=40n  nfin=40   $ 40 fins: least spread of up on down over corners

* down source
NN1 nm   vbn  vss  vss nmos_rvt  l=160n nfin=450  $ as NP1
NN2 q    vbn  nm   vss nmos_slvt l=40n  nfin=40   $ as NP2

* pulse muxes, a on sel low, b on sel high
NAP m    sel  up_a vdd pmos_slvt l=20n  nfin=2    $ 2 fins: m follows up_a within 5 ps
NAN m    seln up_a vss nmos_slvt l=20n  nfin=2    $ matched to NAP
NBP m    seln up_b vdd pmos_slvt l=20n  nfin=2    $ matched to NAP
NBN m    sel  up_b vss nmos_slvt l=20n  nfin=2    $ matched to NAP
NCP k    sel  dn_a vdd pmos_slvt l=20n  nfin=2    $ matched to NAP
NCN k    seln dn_a vss nmos_slvt l=20n  nfin=2    $ matched to NAP
NDP k    seln dn_b vdd pmos_slvt l=20n  nfin=2    $ matched to NAP
NDN k    sel  dn_b vss nmos_slvt l=20n  nfin=2    $ matched to NAP

* up steering
* The dump sits at o less the Vgs of the pump's NG plus NUD's Vsg. The two
* are of opposite types, so it follows out to within 32 mV over corners
* rather than exactly.
NMP mn   m    vdd  vdd pmos_rvt  l=20n  nfin=4    $ 4 fins: NUS's gate charge settles within a 34 ps reset pulse
NMN mn   m    vss  vss nmos_rvt  l=20n  nfin=4    $ as NMP
NU  p    m    o    vss nmos_slvt l=20n  nfin=8    $ 8 fins: 7 to 30 mV from p to o in a pulse
NUS pd   mn   p    vss nmos_slvt l=20n  nfin=8    $ matched to NU, so p drops the same parked
NUD vss  gu   pd   vdd pmos_slvt l=20n  nfin=15   $ 15 fins: p parks 28 mV under to 32 mV over its pulse level

* down steering
NKP kn   k    vdd  vdd pmos_rvt  l=20n  nfin=4    $ as NMP
NKN kn   k    vss  vss nmos_rvt  l=20n  nfin=4    $ as NMP
ND  o    k    q    vss nmos_slvt l=20n  nfin=8    $ slvt keeps q at o up to 0.45 V
NDS qd   kn   q    vss nmos_slvt l=20n  nfin=8    $ matched to ND
NDD vdd  gd   qd   vss nmos_slvt l=20n  nfin=16   $ 16 fins: q parks 25 mV under to 17 mV over its pulse level

Cwvbn  vbn  vss {cwire}
Cwvbp  vbp  vss {cwire}
Cwsel  sel  vss {cwire}
Cwseln seln vss {cwire}
Cwupa  up_a vss {cwire}
Cwdna  dn_a vss {cwire}
Cwupb  up_b vss {cwire}
Cwdnb  dn_b vss {cwire}
Cwpm   pm   vss {cwire}
Cwp    p    vss {cwire}
Cwnm   nm   vss {cwire}
Cwq    q    vss {cwire}
Cwm    m    vss {cwire}
Cwk    k    vss {cwire}
Cwkn   kn   vss {cwire}
Cwo    o    vss {cwire}
Cwpd   pd   vss {cwire}
Cwgu   gu   vss {cwire}
Cwmn   mn   vss {cwire}
Cwqd   qd   vss {cwire}
Cwgd   gd   vss {cwire}

.ends cp_cell
