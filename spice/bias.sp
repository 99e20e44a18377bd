* ----------------------------------------------------------------------------
* bias.sp    Pump bias, preset and monitor references
* ----------------------------------------------------------------------------
* The core is a threshold-referenced loop, I = Vgs(NC1) / R0, so Icp scales
* as 1/rfac and Icp * R of the loop filter holds over corners. vbn is a diode
* copy of the cell's degenerated, self-cascoded down source at twice the
* current, and vbp is set by an up copy that must carry what a down copy
* sinks, so up matches down.

.subckt bias vdd vss en vbn vbp vmid vlo vhi

* reference core
NC1 b   a   vss vss nmos_lvt  l=20n  nfin=4    $ 4 fins: 10 mV sigma on the reference
NC2 c   b   a   vss nmos_slvt l=20n  nfin=4    $ low Vt keeps b 0.2 V under vdd
NC3 c   c   vdd vdd pmos_lvt  l=100n nfin=8    $ 100 nm for mirror accuracy, lvt for NC2's headroom at -40 C
NC4 b   c   vdd vdd pmos_lvt  l=100n nfin=8    $ matched to NC3
R0  a   r   {42.7k*rfac}
NEN r   en  vss vss nmos_rvt  l=20n  nfin=4    $ opens the core when disabled
* b is a high-impedance node that the cells kick through vbn and c. CB and CC
* slow the core below those kicks and keep it stable.
CB  b   vss {200f*cfac}
CC  c   vdd {500f*cfac}

* start-up, kicks c low while the core carries no current
* RS is tied to en so that a disabled core is never restarted. NS2 senses
* vlo, which NO2 copies from c, so a kick that holds c low also releases
* itself. Released from a, which the kick holds low through NC2, the release
* fed itself, and the supply curve folded at -40 C.
RS  en  s   {500k*rfac}                        $ 500 k: the kick stays on to 76 % of the current
NS2 s   vlo vss vss nmos_lvt  l=20n  nfin=4    $ 4 fins: holds vlo near 0.19 V, three quarters of its running level
NS3 c   s   vss vss nmos_rvt  l=40n  nfin=1    $ one fin, 11 to 24 uA of kick

* vbn, a double copy of the cell's down source as a diode
NO1 vbn c   vdd vdd pmos_lvt  l=100n nfin=16   $ twice NC3, charges the cell gates faster
RR1 ds  vss {3k*rfac}                          $ two copies of RN
NR1 nr  vbn ds  vss nmos_rvt  l=160n nfin=900  $ two copies of NN1
NR2 vbn vbn nr  vss nmos_slvt l=40n  nfin=80   $ two copies of NN2

* vbp, an up copy as a diode loaded by a down copy, both doubled
* The degenerated up copy runs at Vsd = Vsg, 0.22 to 0.34 V over corners
* and temperatures, close to the cell's up source at mid-window. RZ holds
* the down copy's drain z at 0.25 to 0.45 V, near the cell's q, and at
* 20 kOhm it starved the down copy when cold. A follower loop that held both
* drains at mid-window took 400 ns to recover from the supply ramp, because
* its compensation node was pegged at vdd.
RQ1 vdd qs  {3k*rfac}                          $ two copies of RP
NQ1 qp  vbp qs  vdd pmos_rvt  l=160n nfin=900  $ two copies of NP1
NQ2 vbp vbp qp  vdd pmos_slvt l=40n  nfin=80   $ two copies of NP2
RZ  vbp z   {6k*rfac}                          $ 6 k: z near the cell's q at mid-window
NK2 z   vbn kn  vss nmos_slvt l=40n  nfin=80   $ two copies of NN2
NK1 kn  vbn ks  vss nmos_rvt  l=160n nfin=900  $ two copies of NN1
RK1 ks  vss {3k*rfac}                          $ two copies of RN

* thresholds
NO2 vhi c   vdd vdd pmos_lvt  l=100n nfin=8    $ matched to NC3
R3  vhi  vmid {16.8k*rfac}
R2  vmid vlo  {16.8k*rfac}
R1  vlo  vss  {42k*rfac}

* disable
* NPU raises vbp when en is low, and NPD, gated by vbp, then pulls vbn to
* ground.
NPU vbp en  vdd vdd pmos_rvt  l=20n  nfin=4    $ holds the up sources off
NPD vbn vbp vss vss nmos_rvt  l=4u   nfin=1    $ 4 um keeps it weak at vbp while enabled

Cwa   a    vss {cwire}
Cwb   b    vss {cwire}
Cwc   c    vss {cwire}
Cwr   r    vss {cwire}
Cws   s    vss {cwire}
Cwnr  nr   vss {cwire}
Cwds  ds   vss {cwire}
Cwqs  qs   vss {cwire}
Cwks  ks   vss {cwire}
Cwqp  qp   vss {cwire}
Cwz   z    vss {cwire}
Cwkn  kn   vss {cwire}
Cwen  en   vss {cwire}
Cwvbn vbn  vss {cwire}
Cwvbp vbp  vss {cwire}
Cwhi  vhi  vss {cwire}
Cwmid vmid vss {cwire}
Cwlo  vlo  vss {cwire}

.ends bias
