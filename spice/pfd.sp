* ----------------------------------------------------------------------------
* pfd.sp    tri-state phase-frequency detector
* ----------------------------------------------------------------------------

* Each side is a dynamic flop with its input tied high. x is armed while the
* clock is low and pulled low by clear. y falls on the clock's rising edge
* while x is high and stays low until clear, so the output holds across the
* clock's low half. y has no clock precharge, because one would end the pulse
* when the clock falls and lose the frequency memory. The reset waits for both
* outputs to rise into the pump load, and its static gates are slvt to narrow
* the spread of the reset delay over corners.

.subckt pfd vdd vss ref fb rst up dn

* ----------------------------------------------------------------------------
* ref side
* ----------------------------------------------------------------------------

Npu1 xu_s clear vdd  vdd pmos_rvt  l=20n nfin=1   $ 1 fin: arms x in 2 ns
Npu2 xu   ref   xu_s vdd pmos_rvt  l=20n nfin=1   $ series with Npu1, no fight with clear
Nnu1 xu   clear vss  vss nmos_lvt  l=20n nfin=1   $ lvt: clears x fast, low leakage off
Npu4 yu   xu    vdd  vdd pmos_lvt  l=20n nfin=2   $ 2 fins: restores y into 12 fins of gate
Nnu2 yu   ref   yu_s vss nmos_rvt  l=20n nfin=2   $ 2 fins: stacked pull-down of y
Nnu3 yu_s xu    vss  vss nmos_rvt  l=20n nfin=2   $ 2 fins: stacked pull-down of y
Npu5 up   yu    vdd  vdd pmos_slvt l=20n nfin=6   $ 6 fins: full swing into 16 pump inputs
Nnu4 up   yu    vss  vss nmos_slvt l=20n nfin=6   $ 6 fins: matched to Npu5

* ----------------------------------------------------------------------------
* fb side, a copy of the ref side
* ----------------------------------------------------------------------------

Npd1 xd_s clear vdd  vdd pmos_rvt  l=20n nfin=1   $ as Npu1
Npd2 xd   fb    xd_s vdd pmos_rvt  l=20n nfin=1   $ as Npu2
Nnd1 xd   clear vss  vss nmos_lvt  l=20n nfin=1   $ as Nnu1
Npd4 yd   xd    vdd  vdd pmos_lvt  l=20n nfin=2   $ as Npu4
Nnd2 yd   fb    yd_s vss nmos_rvt  l=20n nfin=2   $ as Nnu2
Nnd3 yd_s xd    vss  vss nmos_rvt  l=20n nfin=2   $ as Nnu3
Npd5 dn   yd    vdd  vdd pmos_slvt l=20n nfin=6   $ as Npu5
Nnd4 dn   yd    vss  vss nmos_slvt l=20n nfin=6   $ as Nnu4

* ----------------------------------------------------------------------------
* Reset, clear = up.dn + rst
* ----------------------------------------------------------------------------
* The lengths of Nnr1, Nnr2 and Npr4 trim the reset delay to the middle of
* its window at the slow and fast corners.

Npr1 cl_s    up      vdd  vdd pmos_rvt  l=20n nfin=1   $ 1 fin: release edge not timed
Npr2 cl_s    dn      vdd  vdd pmos_rvt  l=20n nfin=1   $ 1 fin: release edge not timed
Npr3 clear_n rst     cl_s vdd pmos_rvt  l=20n nfin=1   $ 1 fin: static path
Nnr1 clear_n up      cl_m vss nmos_slvt l=24n nfin=1   $ 24 nm: reset delay trim
Nnr2 cl_m    dn      vss  vss nmos_slvt l=24n nfin=1   $ 24 nm: reset delay trim
Nnr3 clear_n rst     vss  vss nmos_rvt  l=20n nfin=1   $ 1 fin: static path
Npr4 clear   clear_n vdd  vdd pmos_slvt l=28n nfin=1   $ 28 nm: reset delay trim
Nnr4 clear   clear_n vss  vss nmos_slvt l=20n nfin=1   $ 1 fin: release edge not timed

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

Cwref     ref     vss {cwire}
Cwfb      fb      vss {cwire}
Cwrst     rst     vss {cwire}
Cwxu_s    xu_s    vss {cwire}
Cwxu      xu      vss {cwire}
Cwyu      yu      vss {cwire}
Cwyu_s    yu_s    vss {cwire}
Cwup      up      vss {cwire}
Cwxd_s    xd_s    vss {cwire}
Cwxd      xd      vss {cwire}
Cwyd      yd      vss {cwire}
Cwyd_s    yd_s    vss {cwire}
Cwdn      dn      vss {cwire}
Cwcl_s    cl_s    vss {cwire}
Cwcl_m    cl_m    vss {cwire}
Cwclear_n clear_n vss {cwire}
Cwclear   clear   vss {cwire}

.ends pfd
