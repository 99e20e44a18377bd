* ----------------------------------------------------------------------------
* bias.sp    Pump bias, preset and monitor references
* ----------------------------------------------------------------------------
* The core is a threshold-referenced loop, I = Vgs(NC1) / R0. With these
* model cards Vgs of NC1 at its own operating point stays within 1 % over the
* corners, so Icp scales as 1/rfac and Icp * R of the loop filter holds. The
* replica stacks copy the cell's sources, so vbp is set by the current that
* an N source sinks and up matches down.

.subckt bias vdd vss en vbn vbp vmid vlo vhi

* reference core
NC1 b   a   vss vss nmos_lvt  l=20n  nfin=4    $ 4 fins: 10 mV sigma on the reference
NC2 c   b   a   vss nmos_slvt l=20n  nfin=4    $ low Vt keeps b 0.2 V under vdd
NC3 c   c   vdd vdd pmos_rvt  l=100n nfin=8    $ 100 nm for mirror accuracy
NC4 b   c   vdd vdd pmos_rvt  l=100n nfin=8    $ matched to NC3
R0  a   r   {42.7k*rfac}
NEN r   en  vss vss nmos_rvt  l=20n  nfin=4    $ opens the core when disabled
* b is a high-impedance node that the cells kick through vbn and c. CB and CC
* slow the core below those kicks and keep it stable.
CB  b   vss {200f*cfac}
CC  c   vdd {500f*cfac}

* start-up, kicks c low while a is at ground
NS1 s   a   en  vdd pmos_rvt  l=200n nfin=1    $ weak pull-up, loses to NS2 once a is up
NS2 s   a   vss vss nmos_lvt  l=20n  nfin=2    $ trips near 0.2 V on a
NS3 c   s   vss vss nmos_rvt  l=20n  nfin=2    $ start-up kick

* vbn, a copy of the cell's down source as a diode
NO1 vbn c   vdd vdd pmos_rvt  l=100n nfin=8    $ matched to NC3
NR1 nr  vbn vss vss nmos_rvt  l=40n  nfin=1800 $ copy of NN1
NR2 vbn vbn nr  vss nmos_slvt l=20n  nfin=80   $ copy of NN2

* vbp, a copy of the up source loaded by a copy of the down source
* Both copies meet at z, which the follower NPF holds near 0.35 V, the level
* of p and q in a cell at mid-window. A plain diode would leave the up copy
* at 0.18 V and put up 2 to 4 % above down.
NQ1 qp  vbp vdd vdd pmos_rvt  l=40n  nfin=1800 $ copy of NP1
NQ2 z   vbp qp  vdd pmos_slvt l=20n  nfin=80   $ copy of NP2
NK2 z   vbn kn  vss nmos_slvt l=20n  nfin=80   $ copy of NN2
NK1 kn  vbn vss vss nmos_rvt  l=40n  nfin=1800 $ copy of NN1
NPF vss z   vbp vdd pmos_slvt l=20n  nfin=8    $ level shift of about 0.17 V at Iu
NO3 vbp c   vdd vdd pmos_rvt  l=100n nfin=8    $ follower load, matched to NC3
CZ  z   vss {10p*cfac}

* thresholds
NO2 vhi c   vdd vdd pmos_rvt  l=100n nfin=8    $ matched to NC3
R3  vhi  vmid {16.8k*rfac}
R2  vmid vlo  {16.8k*rfac}
R1  vlo  vss  {42k*rfac}

* disable
NIP enn en  vdd vdd pmos_rvt  l=20n  nfin=1    $ static
NIN enn en  vss vss nmos_rvt  l=20n  nfin=1    $ static
NPU vbp en  vdd vdd pmos_rvt  l=20n  nfin=4    $ holds the up sources off
NPD vbn enn vss vss nmos_rvt  l=20n  nfin=4    $ holds the down sources off

Cwa   a    vss {cwire}
Cwb   b    vss {cwire}
Cwc   c    vss {cwire}
Cwr   r    vss {cwire}
Cws   s    vss {cwire}
Cwnr  nr   vss {cwire}
Cwqp  qp   vss {cwire}
Cwz   z    vss {cwire}
Cwkn  kn   vss {cwire}
Cwenn enn  vss {cwire}
Cwvbn vbn  vss {cwire}
Cwvbp vbp  vss {cwire}
Cwhi  vhi  vss {cwire}
Cwmid vmid vss {cwire}
Cwlo  vlo  vss {cwire}

.ends bias
