* ----------------------------------------------------------------------------
* cp_cell.sp    Unit charge-pump cell, 6.25 uA switched
* ----------------------------------------------------------------------------
* Each source is switched by a series pair: the pulse gate next to the source
* and the path select next to out, so an unselected pulse only reaches an
* island behind an open select. The sources collapse between pulses and give
* their drain charge to out when switched on. The bias turns the sources off
* when en is low, so en has no device here.

.subckt cp_cell vdd vss vbn vbp en sel up_a dn_a up_b dn_b out

* sources
NP  p   vbp  vdd vdd pmos_rvt  l=150n nfin=1700 $ 1700 fins: sigma(I)/I 2.4 % at gm/Id 50, cold
NN  q   vbn  vss vss nmos_rvt  l=150n nfin=1700 $ matched to NP

* up switches
NUA p   up_a ua  vss nmos_slvt l=20n  nfin=20   $ 20 fins: 1.6 fF on up_a at the fast corner
NUB p   up_b ub  vss nmos_slvt l=20n  nfin=20   $ matched to NUA

* down switches
NDA da  dn_a q   vss nmos_lvt  l=20n  nfin=16   $ lvt: full gate drive, a tenth of the slvt leakage
NDB db  dn_b q   vss nmos_lvt  l=20n  nfin=16   $ matched to NDA

* path select, a on sel low, b on sel high
NSUA out sel ua  vdd pmos_slvt l=20n  nfin=64   $ static gate, wide for a small drop
NSDA out sel da  vdd pmos_slvt l=20n  nfin=64   $ 64 fins: 5 mV at 0.2 V out
NSUB out sel ub  vss nmos_slvt l=20n  nfin=64   $ 64 fins: 6 mV at 0.5 V out, slow corner
NSDB out sel db  vss nmos_slvt l=20n  nfin=64   $ static gate, wide for a small drop

Cwvbn  vbn  vss {cwire}
Cwvbp  vbp  vss {cwire}
Cwsel  sel  vss {cwire}
Cwupa  up_a vss {cwire}
Cwdna  dn_a vss {cwire}
Cwupb  up_b vss {cwire}
Cwdnb  dn_b vss {cwire}
Cwp    p    vss {cwire}
Cwq    q    vss {cwire}
Cwua   ua   vss {cwire}
Cwub   ub   vss {cwire}
Cwda   da   vss {cwire}
Cwdb   db   vss {cwire}
Cwout  out  vss {cwire}

.ends cp_cell
