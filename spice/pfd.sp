* ----------------------------------------------------------------------------
* pfd.sp    tri-state phase-frequency detector
* ----------------------------------------------------------------------------

* Each side arms x while its input is low. The input's rising edge pulls y
* low through a stack gated by x. y has no clock precharge and stays low
* until clear pulls x low, so an output is held across its input's low half
* and the frequency memory is kept. clear is passed from one output to the
* other by two NMOS devices, so it rises to one threshold under vdd and only
* after the later output is up, and a pulse is never cut short. rst holds
* both x low.

.subckt pfd vdd vss ref fb rst up dn

* ----------------------------------------------------------------------------
* ref side
* ----------------------------------------------------------------------------

Npu1 xu   ref   vdd  vdd pmos_rvt  l=60n nfin=1    $ 60 nm: weak, so clear wins while ref is low
Nnu1 xu   clear vss  vss nmos_slvt l=36n nfin=3    $ 3 fins, 36 nm: sets the reset delay, 34 ps at ff
Nnu2 xu   rst   vss  vss nmos_rvt  l=20n nfin=2    $ 2 fins: overrides Npu1 under rst
Npu3 yu   xu    vdd  vdd pmos_slvt l=20n nfin=16   $ 16 fins: ends the pulse into 120 fins of gate
Nnu3 yu   ref   yu_s vss nmos_slvt l=20n nfin=8    $ 8 fins: light load on ref and fb
Nnu4 yu_s xu    vss  vss nmos_slvt l=20n nfin=48   $ 48 fins: y falls well before clear rises
Npu5 up   yu    vdd  vdd pmos_slvt l=20n nfin=80   $ 80 fins: fast rise keeps wire load out of the delay
Nnu5 up   yu    vss  vss nmos_slvt l=20n nfin=40   $ 40 fins: slower fall narrows the corner spread

* ----------------------------------------------------------------------------
* fb side, a copy of the ref side
* ----------------------------------------------------------------------------

Npd1 xd   fb    vdd  vdd pmos_rvt  l=60n nfin=1    $ as Npu1
Nnd1 xd   clear vss  vss nmos_slvt l=36n nfin=3    $ as Nnu1
Nnd2 xd   rst   vss  vss nmos_rvt  l=20n nfin=2    $ as Nnu2
Npd3 yd   xd    vdd  vdd pmos_slvt l=20n nfin=16   $ as Npu3
Nnd3 yd   fb    yd_s vss nmos_slvt l=20n nfin=8    $ as Nnu3
Nnd4 yd_s xd    vss  vss nmos_slvt l=20n nfin=48   $ as Nnu4
Npd5 dn   yd    vdd  vdd pmos_slvt l=20n nfin=80   $ as Npu5
Nnd5 dn   yd    vss  vss nmos_slvt l=20n nfin=40   $ as Nnu5

* ----------------------------------------------------------------------------
* Reset, clear = up.dn
* ----------------------------------------------------------------------------

Nps1 clear up   dn   vss nmos_slvt l=20n nfin=2    $ 2 fins: passes dn while up is high
Nps2 clear dn   up   vss nmos_slvt l=20n nfin=2    $ matched to Nps1
Nnr1 clear yu   vss  vss nmos_slvt l=20n nfin=2    $ 2 fins: holds clear low when idle
Nnr2 clear yd   vss  vss nmos_slvt l=20n nfin=2    $ matched to Nnr1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwref   ref   vss {cwire}
Cwfb    fb    vss {cwire}
Cwrst   rst   vss {cwire}
Cwxu    xu    vss {cwire}
Cwyu    yu    vss {cwire}
Cwyu_s  yu_s  vss {cwire}
Cwup    up    vss {cwire}
Cwxd    xd    vss {cwire}
Cwyd    yd    vss {cwire}
Cwyd_s  yd_s  vss {cwire}
Cwdn    dn    vss {cwire}
Cwclear clear vss {cwire}

.ends pfd
