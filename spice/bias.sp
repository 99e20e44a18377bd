* ----------------------------------------------------------------------------
* bias.sp    Pump bias, preset and monitor references
* ----------------------------------------------------------------------------
* The core is a threshold-referenced loop, I = Vgs(NC1) / R0, so Icp scales
* as 1/rfac and Icp * R of the loop filter holds over corners. vbn is a diode
* copy of the cell's down source at twice the current, and vbp is set by an
* up copy that must carry what a down copy sinks, so up matches down.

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
* RS is tied to en so that a disabled core is never restarted.
RS  en  s   {2meg*rfac}
NS2 s   a   vss vss nmos_lvt  l=20n  nfin=4    $ 4 fins: overrides RS before a reaches 0.15 V
NS3 c   s   vss vss nmos_rvt  l=40n  nfin=1    $ one fin, so the kick never holds the core down

* vbn, a double copy of the cell's down source as a diode
NO1 vbn c   vdd vdd pmos_rvt  l=100n nfin=16   $ twice NC3, charges the cell gates faster
NR  vbn vbn vss vss nmos_rvt  l=150n nfin=3400 $ two copies of NN

* vbp, an up copy loaded by a down copy, both doubled
* The up copy sits at Vsd = Vsg, below the cell's Vsd at mid-window. RZ
* lowers the drain of the down copy by the same share of its own
* characteristic, so that up matches down at mid-window.
NQ  vbp vbp vdd vdd pmos_rvt  l=150n nfin=3400 $ two copies of NP
RZ  vbp z   {27k*rfac}
NK  z   vbn vss vss nmos_rvt  l=150n nfin=3400 $ two copies of NN

* thresholds
NO2 vhi c   vdd vdd pmos_rvt  l=100n nfin=8    $ matched to NC3
R3  vhi  vmid {16.8k*rfac}
R2  vmid vlo  {16.8k*rfac}
R1  vlo  vss  {42k*rfac}

* disable
* NPU raises vbp when en is low, and NPD, gated by vbp, then pulls vbn to
* ground. While enabled vbp sits about 0.2 V under vdd and NPD draws about
* 1 % of NO1.
NPU vbp en  vdd vdd pmos_rvt  l=20n  nfin=4    $ holds the up sources off
NPD vbn vbp vss vss nmos_rvt  l=4u   nfin=1    $ 4 um keeps it weak at vbp while enabled

Cwa   a    vss {cwire}
Cwb   b    vss {cwire}
Cwc   c    vss {cwire}
Cwr   r    vss {cwire}
Cws   s    vss {cwire}
Cwz   z    vss {cwire}
Cwen  en   vss {cwire}
Cwvbn vbn  vss {cwire}
Cwvbp vbp  vss {cwire}
Cwhi  vhi  vss {cwire}
Cwmid vmid vss {cwire}
Cwlo  vlo  vss {cwire}

.ends bias
